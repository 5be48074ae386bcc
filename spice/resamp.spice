* ============================================================================
* resamp.spice -- one residue amplifier with its comparator
* ============================================================================

.subckt resamp VDDA VSS SHAP SHAN CALP CALN LOOPP LOOPN VCM REFP REFN VCMI
+ OUTP OUTN VBP VBN VCP VCN FULL VRN VRP COMP_CLK DP DN DECISION DECISION_N
+ SEL_SHA SEL_SHA_N SEL_CAL SEL_CAL_N SEL_LOOP SEL_LOOP_N ZERO ZERO_N
+ SHORT SHORT_N CR_CM CR_CM_N CR_UP CR_UP_N CR_DOWN CR_DOWN_N

* XP feeds the inverting input, so Cf from XP to OUTP closes the loop.
* CMSENSE and CMIN join here, so a loop bench can open the CMFB loop between them.
xota      VDDA VSS XN XP OUTP OUTN VCMI CMS CMS VBP VBN VCP VCN FULL VRN VRP ota

xcaps     XP XN BSP BSN BRP BRN OUTP OUTN VSS ra_caps

xswitches VDDA VSS SHAP SHAN CALP CALN LOOPP LOOPN VCM REFP REFN
+         XP XN OUTP OUTN BSP BSN BRP BRN
+         SEL_SHA SEL_SHA_N SEL_CAL SEL_CAL_N SEL_LOOP SEL_LOOP_N ZERO ZERO_N
+         SHORT SHORT_N CR_CM CR_CM_N CR_UP CR_UP_N CR_DOWN CR_DOWN_N ra_switches

* The comparator decides on the sampled input, at the Cs bottom plates.
xcomp     VDDA VSS COMP_CLK BSP BSN DECISION DECISION_N DP DN strongarm

.ends resamp
