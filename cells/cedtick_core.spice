.subckt cedtick_core vdda vss vref pd trim6 trim5 trim4 trim3 trim2 trim1 trim0 osc
xstretch vdda vss pd pds pd_stretch
xbias vdda vss vref pds vbp rdy vi_bias
xdac vdda vss vbp trim6 trim5 trim4 trim3 trim2 trim1 trim0 pds iout idac
xtiming vdda vss iout vref vbp pds rdy osc cedtick_timing

* bias lines across the core, estimated
cwbp vbp vdda 60f
cwrdy rdy vss 10f
cwref vref vss 20f
.ends
