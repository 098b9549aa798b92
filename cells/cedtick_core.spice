.subckt cedtick_core vdda vss vref pd trim6 trim5 trim4 trim3 trim2 trim1 trim0 osc
xbias vdda vss vref pd vbp vbn vi_bias
xdac vdda vss vbp trim6 trim5 trim4 trim3 trim2 trim1 trim0 pd iout idac
xsteer vdda vss iout c1 c2 q qb pd steer
xcap c1 c2 vss capbank
xdet1 vdda vss c1 vref vbp vbn pd set_n xdet
xdet2 vdda vss c2 vref vbp vbn pd clr_n xdet
xlatch vdda vss set_n clr_n pd q qb osc srlatch

* bias lines across the core, estimated
cwbp vbp vdda 60f
cwbn vbn vss 40f
cwref vref vss 20f
.ends
