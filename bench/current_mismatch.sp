cedtick charge current at code 58, vi_bias and idac alone
.include ../cells/vi_bias.spice
.include ../cells/idac.spice
.param vdd=1.2 vref=0.4 rvref=100e3

* supplies, vref through its source resistance, pd low
vsupply vdda 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref {rvref}
vpd pd_drive 0 0
rpd pd_drive pd 1k

* code 58, the trimmed code at tt
rt6 trim6 0 1k
rt5 trim5 vdda 1k
rt4 trim4 vdda 1k
rt3 trim3 vdda 1k
rt2 trim2 0 1k
rt1 trim1 vdda 1k
rt0 trim0 0 1k

xbias vdda 0 vref pd vbp rdy vi_bias
xdac vdda 0 vbp trim6 trim5 trim4 trim3 trim2 trim1 trim0 pd iout idac

* steering switch into a held ramp node
xswitch iout switch_gate ramp vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
rswitch switch_gate 0 1k
vramp ramp 0 0.2

* detector units on the bias line, rdy load
xdetp detector_p vbp vdda vdda sg13_lv_pmos w=0.5u l=2u m=60 as=0.17p ad=0.17p ps=1.68u pd=1.68u
vdetp detector_p 0 0.4
crdy rdy 0 25f

* zero current is an operating point as well, so the running state is suggested. the hints follow the corners through vdd
.param shift={1.2-vdd}
.nodeset v(xbias.rtop)=0.4 v(vbp)={vdd-0.216-0.6*shift} v(xbias.xloop.vgl)={vdd-0.456-0.54*shift} v(xbias.xloop.xd)={vdd-0.204} v(xbias.xloop.xr)={vdd-0.204}
.nodeset v(xbias.xloop.loop_leg)={vdd-0.16} v(xbias.xloop.diode_leg)={vdd-0.16} v(xbias.xloop.gain_gate)={0.425+0.52*shift} v(xbias.xloop.mirror)={0.413+0.42*shift} v(xbias.xloop.tail)={0.619+0.56*shift}
.nodeset v(xbias.xloop.gain_leg)=0.26 v(xbias.xloop.replica_leg)=0.26 v(xbias.xloop.gain_source)=0.06 v(xbias.xloop.xg)=0.383 v(xbias.xloop.xgr)=0.389
.nodeset v(xbias.xloop.kick)={vdd} v(xbias.xloop.start)=0 v(xbias.xloop.wake_gate)={vdd} v(xbias.xloop.ready_q)={vdd} v(xbias.xloop.ready_qn)=0 v(rdy)={vdd}
.nodeset v(xdac.vcas)={0.59-1.6*shift}

.save i(vramp) v(xbias.rtop)
.control
tran 50n 60u
let iout = i(vramp)*1e9
meas tran iout_na avg iout from=50u to=60u
meas tran iout_early avg iout from=40u to=50u
let drift_pct = 100*(iout_na/iout_early - 1)
let offset = 1000*(v(xbias.rtop) - 0.4)
meas tran rtop_offset_mv avg offset from=50u to=60u
print drift_pct
.endc
.end
