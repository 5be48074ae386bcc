* ============================================================================
* ra_core.spice -- op-amp, capacitor array and switches of one RA
* ============================================================================

.subckt ra_core VDDA VSS SHAP SHAN CALP CALN LOOPP LOOPN VCM REFP REFN VCMI
+ OUTP OUTN BSP BSN VBP VBN VCP VCN FULL VRN VRP
+ SEL_SHA SEL_SHA_N SEL_CAL SEL_CAL_N SEL_LOOP SEL_LOOP_N ZERO ZERO_N
+ SHORT SHORT_N CR_CM CR_CM_N CR_UP CR_UP_N CR_DOWN CR_DOWN_N

* XP feeds the inverting input, so Cf from XP to OUTP closes the loop.
xota      VDDA VSS XN XP OUTP OUTN VCMI CMS CMS VBP VBN VCP VCN FULL VRN VRP ota

xcaps     XP XN BSP BSN BRP BRN OUTP OUTN VSS ra_caps

xswitches VDDA VSS SHAP SHAN CALP CALN LOOPP LOOPN VCM REFP REFN
+         XP XN OUTP OUTN BSP BSN BRP BRN
+         SEL_SHA SEL_SHA_N SEL_CAL SEL_CAL_N SEL_LOOP SEL_LOOP_N ZERO ZERO_N
+         SHORT SHORT_N CR_CM CR_CM_N CR_UP CR_UP_N CR_DOWN CR_DOWN_N ra_switches

.ends ra_core
