# ============================================================================
# model_parameters.tcl -- names of the model's block parameters
# ============================================================================

namespace eval model_run {
    # model parameters passed per mode, with their plusarg names
    variable parameters {g1 g2 r1 r2 cubic1 cubic2 vos1 vos2 vos1_fresh comp_noise off1 off2
            sha_gain sha_offset sha_cubic noise}
}
