cedtick core alone, duty cycle and frequency at one code
.param code=58
.include ../cells/cedtick_core.spice

* supplies and vref through its source resistance
vdda vdda 0 {vdd}
vrefs vrefs 0 {vref}
rrefs vrefs vref {rvref}
vpd pds 0 0
rpd pds pd 1k

* trim pins through 1 kOhm
vt0 trims0 0 {vdd*(code-2*floor(code/2))}
vt1 trims1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 trims2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 trims3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt4 trims4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vt5 trims5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vt6 trims6 0 {vdd*floor(code/64)}
rt0 trims0 trim0 1k
rt1 trims1 trim1 1k
rt2 trims2 trim2 1k
rt3 trims3 trim3 1k
rt4 trims4 trim4 1k
rt5 trims5 trim5 1k
rt6 trims6 trim6 1k

xcore vdda 0 vref pd trim6 trim5 trim4 trim3 trim2 trim1 trim0 osc cedtick_core
xload oscb osc vdda 0 sg13g2_inv_1

* the latch starts parked, the stretch released and rdy high, so that the operating point is neither metastable nor stuck in power-down, and the first period, which starts from that point, is not measured
.ic v(xcore.xtiming.q)=0 v(xcore.xtiming.qb)={vdd} v(xcore.xstretch.s)=0 v(xcore.xstretch.s_n)={vdd} v(xcore.xbias.xloop.ready_q)={vdd} v(xcore.xbias.xloop.ready_qn)=0
.save v(osc) i(vdda) v(vdda)
* the run ends a few ns after the second measured rise of osc, or at 85 us
.meas tran osc_end when v(osc)='0.9*vdd' rise=2
.option autostop
.tran 200n 85u
.control
run
meas tran supply_v find v(vdda) at=1u
let half = supply_v/2
meas tran rise1 when v(osc)=$&half rise=1
meas tran rise2 when v(osc)=$&half rise=2
meas tran high avg v(osc) from=$&rise1 to=$&rise2
meas tran supply avg i(vdda) from=$&rise1 to=$&rise2
let duty_pct = 100*high/supply_v
let freq_khz = 1e-3/(rise2-rise1)
let current_na = -1e9*supply
print duty_pct freq_khz current_na
rusage all
quit
.endc
.end
