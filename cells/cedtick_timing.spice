.subckt cedtick_timing vdda vss iout vref vbp pd rdy osc
xsteer vdda vss iout c1 c2 q qb pd rdy steer
xcap c1 c2 vss capbank
xdet1 vdda vss c1 vref vbp pd rdy set_n xdet
xdet2 vdda vss c2 vref vbp pd rdy clr_n xdet
xlatch vdda vss set_n clr_n pd rdy q qb osc srlatch
.ends
