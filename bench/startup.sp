cedtick bias start-up from the zero-current state
.include ../cells/vi_bias.spice
.include ../cells/idac.spice
.param vdd=1.2 vref=0.4 rvref=100e3

* supplies, ramp at 0 and a long and a 1 us power-down later
vsupply vdda 0 pwl(0 0 10u {vdd})
vbias_supply vdda_bias 0 pwl(0 0 10u {vdd})
vdac_supply vdda_dac 0 pwl(0 0 10u {vdd})
vreference vref_source 0 {vref}
rreference vref_source vref {rvref}
vpd pd_drive 0 pwl(0 0 200u 0 200.001u {vdd} 400u {vdd} 400.001u 0 600u 0 600.001u {vdd} 601u {vdd} 601.001u 0)
rpd pd_drive pd 1k

* code 56
rt6 trim6 0 1k
rt5 trim5 vdda 1k
rt4 trim4 vdda 1k
rt3 trim3 vdda 1k
rt2 trim2 0 1k
rt1 trim1 0 1k
rt0 trim0 0 1k

xbias vdda_bias 0 vref pd vbp rdy vi_bias
xdac vdda_dac 0 vbp trim6 trim5 trim4 trim3 trim2 trim1 trim0 pd iout idac

* steering switch into a held ramp node
xswitch iout switch_gate ramp vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
rswitch switch_gate 0 1k
vramp ramp 0 0.2

* detector units on the bias line
xdetp detector_p vbp vdda vdda sg13_lv_pmos w=0.5u l=2u m=60 as=0.17p ad=0.17p ps=1.68u pd=1.68u
vdetp detector_p 0 0.4

* rdy load, the thick inverters of steer, both xdet and srlatch with their wiring
xrdyp1 rdy_load1 rdy vdda vdda sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrdyn1 rdy_load1 rdy 0 0 sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrdyp2 rdy_load2 rdy vdda vdda sg13_hv_pmos w=0.3u l=0.45u m=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrdyn2 rdy_load2 rdy 0 0 sg13_hv_nmos w=0.3u l=0.45u m=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrdyp3 rdy_load3 rdy vdda vdda sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrdyn3 rdy_load3 rdy 0 0 sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
crdy rdy 0 15f

.save i(vramp) i(vbias_supply) i(vdac_supply) i(vdetp) v(xbias.rtop) v(vref) @n.xbias.xloop.xmrc.nsg13_lv_pmos[ids] v(rdy) v(vdda)

.control
* a 100 ns step limit, because at the fast corner the run stopped on a timestep too small in the long power-down
tran 20n 800u 0 100n
let iout = i(vramp)

* final values of each window
meas tran final_ramp avg iout from=190u to=199u
meas tran final_long avg iout from=590u to=599u
meas tran final_pulse avg iout from=790u to=799u

* last time outside 1 %
let error_ramp = abs(iout/final_ramp - 1)
let error_long = abs(iout/final_long - 1)
let error_pulse = abs(iout/final_pulse - 1)
meas tran last_ramp when error_ramp=0.01 cross=last from=0 to=199u
meas tran last_long when error_long=0.01 cross=last from=400u to=599u
meas tran last_pulse when error_pulse=0.01 cross=last from=601u to=799u
let settle = vector(3)
let settle[0] = last_ramp - 10u
let settle[1] = last_long - 400u
let settle[2] = last_pulse - 601.001u
let settle_us = 1e6*vecmax(settle)
print settle_us

* rdy after the ramp and after each power-down
meas tran supply_v find v(vdda) at=199u
let half = supply_v/2
meas tran rdy_ramp when v(rdy)=$&half rise=1 from=0 to=199u
meas tran rdy_long when v(rdy)=$&half rise=1 from=400u to=599u
meas tran rdy_pulse when v(rdy)=$&half rise=1 from=601u to=799u
let ready = vector(3)
let ready[0] = rdy_ramp - 10u
let ready[1] = rdy_long - 400u
let ready[2] = rdy_pulse - 601.001u
let rdy_us = 1e6*vecmax(ready)
print rdy_us
meas tran rdy_pd_v max v(rdy) from=201u to=400u

* error of the vbp line current when rdy rises, from the detector units
let line = i(vdetp)
meas tran line_ramp avg line from=190u to=199u
meas tran line_long avg line from=590u to=599u
meas tran line_pulse avg line from=790u to=799u
let line_error_ramp = abs(line/line_ramp - 1)
let line_error_long = abs(line/line_long - 1)
let line_error_pulse = abs(line/line_pulse - 1)
meas tran rdy_error_ramp find line_error_ramp at=$&rdy_ramp
meas tran rdy_error_long find line_error_long at=$&rdy_long
meas tran rdy_error_pulse find line_error_pulse at=$&rdy_pulse
let rdy_error = vector(3)
let rdy_error[0] = rdy_error_ramp
let rdy_error[1] = rdy_error_long
let rdy_error[2] = rdy_error_pulse
let rdy_error_pct = 100*vecmax(rdy_error)
print rdy_error_pct

let offset = 1000*(v(xbias.rtop) - v(vref))
meas tran offset_mv avg offset from=790u to=799u
let iref = abs(@n.xbias.xloop.xmrc.nsg13_lv_pmos[ids])*1e9
meas tran iref_na avg iref from=790u to=799u
let ibias = -i(vbias_supply)*1e9
meas tran ibias_na avg ibias from=790u to=799u
let iout_n = iout*1e9
meas tran iout_na avg iout_n from=790u to=799u
let iunit_p = i(vdetp)*1e9/60
meas tran iunit_vbp_na avg iunit_p from=790u to=799u
let ipd = -(i(vbias_supply) + i(vdac_supply))*1e9
meas tran ipd_na avg ipd from=380u to=400u
rusage all
.endc
.end
