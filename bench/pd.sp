cedtick whole macro held in power-down, supply currents
.include ../cells/cedtick_core.spice
.include ../cells/cedtick.spice
.include ../build/seq/cedtick_seq.spice

* supplies, vref, and the pins through 1 kOhm, en held low
* rst_n is low for the first microsecond as at power-on. held high from the start, the sequencer came out of the operating point in run with pd low
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vrefs vrefs 0 {vref}
rrefs vrefs vref {rvref}
vrst rsts 0 pwl(0 0 1u 0 1.002u {vdd})
rrst rsts rst_n 1k
ven ens 0 0
ren ens en 1k
vt0 trims0 0 0
vt1 trims1 0 0
vt2 trims2 0 0
vt3 trims3 0 {vdd}
vt4 trims4 0 {vdd}
vt5 trims5 0 {vdd}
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

* currents from a transient, never from the operating point
.save i(vdda) i(vddd) i(vrefs)
.tran 100n 40u 0 200n
.meas tran ianalog avg i(vdda) from=20u to=40u
.meas tran idigital avg i(vddd) from=20u to=40u
.meas tran ireference avg i(vrefs) from=20u to=40u
.meas tran ipd_na param='-1e9*ianalog'
.meas tran seq_leak_na param='-1e9*idigital'
.meas tran vref_pd_na param='1e9*ireference'
.end
