* ============================================================================
* sha.spice -- flip-around sample-and-hold
* ============================================================================

.subckt sha VDDA VSS INP INN OUTP OUTN VCMI VCM VBP VBN VCP VCN FULL VRN VRP
+ TRACK TRACK_N ZERO ZERO_N FLIP FLIP_N

* CMSENSE and CMIN join here, so a loop bench can open the CMFB loop between them.
xota      VDDA VSS XN XP OUTP OUTN CMREF CMS CMS VBP VBN VCP VCN FULL VRN VRP ota

xcaps     XP XN BP BN VSS sha_caps

xswitches VDDA VSS INP INN BP BN XP XN OUTP OUTN CMREF VCMI VCM
+         TRACK TRACK_N ZERO ZERO_N FLIP FLIP_N sha_switches

.ends sha
