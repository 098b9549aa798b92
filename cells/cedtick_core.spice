.subckt cedtick_core vdda vss vref pd trim6 trim5 trim4 trim3 trim2 trim1 trim0 osc
xbias vdda vss vref pd vbp rdy vi_bias
xdac vdda vss vbp trim6 trim5 trim4 trim3 trim2 trim1 trim0 pd iout idac
xtiming vdda vss iout vref vbp pd rdy osc cedtick_timing

* bias lines across the core, estimated
cwbp vbp vdda 60f
cwrdy rdy vss 10f
cwref vref vss 20f
.ends
