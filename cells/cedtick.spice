.subckt cedtick vdda vddd vss vref rst_n en trim6 trim5 trim4 trim3 trim2 trim1 trim0 ready clk_out
xcore vdda vss vref pd trim6 trim5 trim4 trim3 trim2 trim1 trim0 osc cedtick_core
xseq vddd vss rst_n en osc pd ready clk_out cedtick_seq

* osc and pd between core and sequencer, estimated
cwosc osc vss 15f
cwpd pd vss 30f
.ends
