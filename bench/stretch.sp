pd_stretch alone, stretched power-down after short and long pd pulses
* pds loads on their own supply: thick inverters with the pd gate widths of vi_bias, idac and cedtick_timing, and the wire
xstretch vdda 0 pd pds pd_stretch
xloadb bias_n pds vload vload sg13_hv_pmos w=41.6u l=0.45u as=14.14p ad=14.14p ps=83.88u pd=83.88u
xloadbn bias_n pds 0 0 sg13_hv_nmos w=1.2u l=0.45u as=0.408p ad=0.408p ps=3.08u pd=3.08u
xloadd dac_n pds vload vload sg13_hv_pmos w=40.3u l=0.45u as=13.7p ad=13.7p ps=81.28u pd=81.28u
xloaddn dac_n pds 0 0 sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xloadt timing_n pds vload vload sg13_hv_pmos w=6.2u l=0.45u as=2.11p ad=2.11p ps=13.08u pd=13.08u
xloadtn timing_n pds 0 0 sg13_hv_nmos w=2.1u l=0.45u as=0.714p ad=0.714p ps=4.88u pd=4.88u
cwire pds 0 30f

* pd from the sequencer through 1 kOhm, 2 ns edges: 5 ns at 2 us, 100 ns at 20 us, 10 us at 40 us
vdda vdda 0 {vdd}
vload vload 0 {vdd}
vpd pdsrc 0 pwl(0 0 2u 0 2.002u {vdd} 2.007u {vdd} 2.009u 0 20u 0 20.002u {vdd} 20.1u {vdd} 20.102u 0
+ 40u 0 40.002u {vdd} 50u {vdd} 50.002u 0)
rpd pdsrc pd 1k

* the latch starts released, as in run
.ic v(xstretch.s)=0 v(xstretch.t)={vdd}
.save v(pd) v(pds) v(vdda) i(vdda)
.tran 1n 80u 0 20n
.control
run
meas tran supply_v find v(vdda) at=1u
let half = supply_v/2
meas tran pd_fall1 when v(pd)=$&half fall=1
meas tran pd_fall2 when v(pd)=$&half fall=2
meas tran pd_fall3 when v(pd)=$&half fall=3
meas tran pd_rise3 when v(pd)=$&half rise=3
meas tran pds_rise3 when v(pds)=$&half rise=3
meas tran pds_fall1 when v(pds)=$&half fall=1
meas tran pds_fall2 when v(pds)=$&half fall=2
meas tran pds_fall3 when v(pds)=$&half fall=3
meas tran supply_pd avg i(vdda) from=45u to=50u
meas tran supply_run avg i(vdda) from=70u to=80u
let after_short = 1e6*(pds_fall1-pd_fall1)
let after_mid = 1e6*(pds_fall2-pd_fall2)
let after_long = 1e6*(pds_fall3-pd_fall3)
compose after values $&after_short $&after_mid $&after_long
let stretch_us = vecmin(after)
let stretch_rise_ns = 1e9*(pds_rise3-pd_rise3)
let stretch_ipd_na = -1e9*supply_pd
let stretch_irun_na = -1e9*supply_run
print after_short after_mid after_long
print stretch_us stretch_rise_ns stretch_ipd_na stretch_irun_na
.endc
.end
