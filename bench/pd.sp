cedtick whole macro held in power-down, supply currents
.include ../cells/cedtick_core.spice
.include ../cells/cedtick.spice
.include ../build/seq/cedtick_seq.spice

* supplies, vref, and the pins through 1 kOhm, en held low
* the macro powers up from zero with rst_n low, as at power-on. an operating point taken in power-down failed at some corners and found another state of the floating nodes at others
vdda vdda 0 pwl(0 0 10u {vdd})
vddd vddd 0 pwl(0 0 10u {vdd})
vrefs vrefs 0 pwl(0 0 10u {vref})
rrefs vrefs vref {rvref}
vrst rsts 0 pwl(0 0 20u 0 20.002u {vdd})
rrst rsts rst_n 1k
ven ens 0 0
ren ens en 1k
vt0 trims0 0 0
vt1 trims1 0 0
vt2 trims2 0 0
vt3 trims3 0 pwl(0 0 10u {vdd})
vt4 trims4 0 pwl(0 0 10u {vdd})
vt5 trims5 0 pwl(0 0 10u {vdd})
vt6 trims6 0 0
rt0 trims0 trim0 1k
rt1 trims1 trim1 1k
rt2 trims2 trim2 1k
rt3 trims3 trim3 1k
rt4 trims4 trim4 1k
rt5 trims5 trim5 1k
rt6 trims6 trim6 1k

xmacro vdda vddd 0 vref rst_n en trim6 trim5 trim4 trim3 trim2 trim1 trim0 ready clk_out cedtick
xloadr readyb ready vddd 0 sg13g2_inv_1
xloadc clkb clk_out vddd 0 sg13g2_inv_1

* currents over the last 100 us of 1 ms. the leakage still falls then, so these bound the settled current from above
* steps of up to 10 us, since nothing switches after the power-up and the nodes charge over hundreds of us
.save i(vdda) i(vddd) i(vrefs)
.tran 1u 1m 0 10u
.meas tran ianalog avg i(vdda) from=900u to=1m
.meas tran idigital avg i(vddd) from=900u to=1m
.meas tran ireference avg i(vrefs) from=900u to=1m
.meas tran ipd_na param='-1e9*ianalog'
.meas tran seq_leak_na param='-1e9*idigital'
.meas tran vref_pd_na param='1e9*ireference'
.end
