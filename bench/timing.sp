cedtick_timing alone, frequency and duty cycle at a fixed 95 nA
.param vdd=1.2 vref=0.4 rvref=100e3
.include ../cells/cedtick_timing.spice

vdda vdda 0 {vdd}
vrefs vrefs 0 {vref}
rrefs vrefs vref {rvref}
vpd pds 0 0
rpd pds pd 1k
vrdy rdys 0 pwl(0 0 3u 0 3.002u {vdd})
rrdy rdys rdy 1k

* charge current
* 152 units of the idac size carry 95 nA, so vbp sits where the unit current of idac puts it
ibias vbp 0 95n
xmb vbp vbp vdda vdda sg13_lv_pmos w=0.5u l=2u m=152 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmo iout vbp vdda vdda sg13_lv_pmos w=0.5u l=2u m=152 as=0.17p ad=0.17p ps=1.68u pd=1.68u

xtiming vdda 0 iout vref vbp pd rdy osc cedtick_timing
xload oscb osc vdda 0 sg13g2_inv_1

.save v(osc) v(vdda)
.tran 20n 100u
.control
run
meas tran supply_v find v(vdda) at=1u
let half = supply_v/2
meas tran rise1 when v(osc)=$&half rise=1
meas tran rise3 when v(osc)=$&half rise=3
meas tran high avg v(osc) from=$&rise1 to=$&rise3
let duty_pct = 100*high/supply_v
let freq_khz = 2e-3/(rise3-rise1)
print duty_pct freq_khz
rusage all
.endc
.end
