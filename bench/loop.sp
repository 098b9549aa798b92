cedtick v-to-i loop gain, two-sided injection
.include ../cells/vi_bias.spice
.param vdd=1.2 vref=0.4 rvref=100e3

* the loop is opened in vi_bias_loop, the netlist that vi_bias closes with one wire from rtop to sense
vsupply vdda 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref {rvref}
vpd pd_drive 0 0
rpd pd_drive pd 1k
xloop vdda 0 vref pd vbp rdy rtop sense vi_bias_loop

* dac and detector units on the bias line
xdacp dac_p vbp vdda vdda sg13_lv_pmos w=0.5u l=2u m=282 as=0.17p ad=0.17p ps=1.68u pd=1.68u
vdacp dac_p 0 0.5

* zero current is an operating point as well, so the running state is suggested. the hints follow the corners through vdd
.param shift={1.2-vdd}
.nodeset v(rtop)=0.4 v(vbp)={vdd-0.216-0.6*shift} v(xloop.vgl)={vdd-0.456-0.54*shift} v(xloop.xd)={vdd-0.204} v(xloop.xr)={vdd-0.204}
.nodeset v(xloop.loop_leg)={vdd-0.16} v(xloop.diode_leg)={vdd-0.16} v(xloop.gain_gate)={0.425+0.52*shift} v(xloop.mirror)={0.413+0.42*shift} v(xloop.tail)={0.619+0.56*shift}
.nodeset v(xloop.gain_leg)=0.26 v(xloop.replica_leg)=0.26 v(xloop.gain_source)=0.06 v(xloop.xg)=0.383 v(xloop.xgr)=0.389
.nodeset v(xloop.kick)={vdd} v(xloop.start)=0 v(xloop.wake_gate)={vdd} v(xloop.ready_q)={vdd} v(xloop.ready_qn)=0 v(rdy)={vdd}

* injection
vprobe rtop sense dc 0 ac 0
iprobe 0 rtop dc 0 ac 0

.save v(rtop) i(vprobe)

.control
alter vprobe ac = 1
alter iprobe ac = 0
ac dec 40 10 100meg
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 10 100meg

* tian return ratio
let loop = -1/(1 - 1/(2*(ac1.i(vprobe)*v(rtop) - ac1.v(rtop)*i(vprobe)) + ac1.v(rtop) + i(vprobe)))
let gain_db = db(loop)
let margin = 180 + 180/pi*cph(loop)
meas ac ugf_hz when gain_db=0
meas ac pm_deg find margin when gain_db=0
meas ac dc_gain_db find gain_db at=10
rusage all
.endc
.end
