xdet crossing delay, supply current and wake hold
.param vdd=1.2 vref=0.4 rvref=100e3
.include ../cells/xdet.spice

.param cramp=3.307p iunit=0.625n
.param i0={95*iunit} i64={159*iunit} i127={222*iunit}
.param t1=41u h1={t1+vref*cramp/i0+5u}
.param t2={h1+3u} h2={t2+16u}
.param t3={h2+3u} h3={t3+vref*cramp/i127+5u}
.param tend={h3+1u}

vdd vdda 0 {vdd}
vdet vdet 0 {vdd}
vr vr0 0 {vref}
rr vr0 vref {rvref}
cwref vref 0 20f

* bias lines, released with pd
* The bias current steps up a decade every 4 us, so vbp moves roughly linearly over 20 us, and rdy rises after it.
ibp vbp 0 pwl(0 0 1u 0 1.001u 1p 5u 10p 9u 100p 13u 1n 17u 4n 21u 10n)
xmbp vbp vbp vdda vdda sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
vrdy rdy0 0 pwl(0 0 24u 0 24.002u {vdd})
rrdy rdy0 rdy 1k

vpd pd0 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
rpd pd0 pd 1k

* ramp at codes 0, 64 and 127
iramp 0 inp pwl(0 0 {t1} 0 {t1+1n} {i0} {t2} {i0} {t2+1n} {i64} {t3} {i64} {t3+1n} {i127} {tend} {i127})
xcramp inp 0 cap_cmim w=46.9u l=46.9u

* reset when out_n falls, and between ramps
vhold hold0 0 pwl(0 0 {t1} 0 {t1+1n} {vdd} {h1} {vdd} {h1+1n} 0 {t2} 0 {t2+1n} {vdd}
+ {h2} {vdd} {h2+1n} 0 {t3} 0 {t3+1n} {vdd} {h3} {vdd} {h3+1n} 0)
rhold hold0 hold 1k
xmlp rst0 out_n vdda vdda sg13_lv_pmos w=0.3u l=0.2u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmln rst0 out_n nl 0 sg13_lv_nmos w=0.6u l=0.2u as=0.2p ad=0.2p ps=1.88u pd=1.88u
xmhp rst0 hold vdda vdda sg13_lv_pmos w=0.3u l=0.2u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmhn nl hold 0 0 sg13_lv_nmos w=0.6u l=0.2u as=0.2p ad=0.2p ps=1.88u pd=1.88u
rrst rst0 rst 1k
* same reset switch as in steer
xmrst inp rst 0 0 sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
cwout out_n 0 3f

xdut vdet 0 inp vref vbp pd rdy out_n xdet

* other detector on vref, its capacitor held in reset
xidle vdda 0 held vref vbp pd rdy idle_n xdet
xcheld held 0 cap_cmim w=46.9u l=46.9u
xmheld held vdda 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* A step limit above 2 ns stalls on timestep too small at the regenerative edge.
.tran 2n {tend}
.save v(inp) v(vref) v(out_n) i(vdet) v(xdut.n1) v(xdut.x2)

.meas tran out_min min v(out_n) from=1u to={t1}
.meas tran false_low param='out_min/vdd'

.meas tran cross0 when v(inp)=v(vref) rise=1 td={t1}
.meas tran fall0 when v(out_n)='vdd/2' fall=1 td={t1}
.meas tran rise0 when v(out_n)='vdd/2' rise=1 td={t1}
.meas tran cross64 when v(inp)=v(vref) rise=1 td={t2}
.meas tran fall64 when v(out_n)='vdd/2' fall=1 td={t2}
.meas tran rise64 when v(out_n)='vdd/2' rise=1 td={t2}
.meas tran cross127 when v(inp)=v(vref) rise=1 td={t3}
.meas tran fall127 when v(out_n)='vdd/2' fall=1 td={t3}
.meas tran rise127 when v(out_n)='vdd/2' rise=1 td={t3}
.meas tran trip_v find v(xdut.n1) when v(xdut.x2)='vdd/2' fall=1 td={t2}
* 16 us from the start of the code-64 ramp, so the crossing at slow falls inside
.meas tran idet avg i(vdet) from={t2} to={h2}
.meas tran vref_max max v(vref) from={t2} to={h2}
.meas tran vref_min min v(vref) from={t2} to={h2}

.meas tran delay_c0_ns param='(fall0-cross0)*1e9'
.meas tran delay_c64_ns param='(fall64-cross64)*1e9'
.meas tran delay_c127_ns param='(fall127-cross127)*1e9'
.meas tran recover_ns param='max(max(rise0-fall0,rise64-fall64),rise127-fall127)*1e9'
.meas tran idet_na param='-idet*1e9'
.meas tran trip_mv param='trip_v*1e3'
.meas tran kick_mv param='max(vref_max-vref,vref-vref_min)*1e3'
.end
