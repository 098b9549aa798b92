.subckt pd_stretch vdda vss pd pds
* pd sets s at once. t is cleared, then charged through the rhigh string once pd has fallen,
* and s is released when t passes the high detector
* every device is thick oxide because the block stays powered in power-down

* stretch latch, s_n = nor(pd, s), s = nor(s_n, done)
xmsp1 s_n_p pd vdda vdda sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice wide for the stack of two
xmsp2 s_n s s_n_p vdda sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmsn1 s_n pd vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ wider than the pull-up, so a pd of a few ns flips the latch
xmsn2 s_n s vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmsp3 s_p s_n vdda vdda sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmsp4 s done s_p vdda sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmsn3 s s_n vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmsn4 s done vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output buffer
xmbp1 b1 s_n vdda vdda sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmbn1 b1 s_n vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmbp2 b2 b1 vdda vdda sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmbn2 b2 b1 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmbp3 pds b2 vdda vdda sg13_hv_pmos w=8u l=0.4u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ about 0.3 pF of header gates and wiring in a few ns at ss
xmbn3 pds b2 vss vss sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* armed latch, armed = nor(s_n, armed_n, pd), armed_n = nor(armed, low)
* pd clears armed, so a pd that comes during the stretch starts the timer again from vss
xmap1 a_p1 s_n vdda vdda sg13_hv_pmos w=0.9u l=0.4u as=0.306p ad=0.306p ps=2.48u pd=2.48u $ three wide for the stack of three
xmap2 a_p2 armed_n a_p1 vdda sg13_hv_pmos w=0.9u l=0.4u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xmap3 armed pd a_p2 vdda sg13_hv_pmos w=0.9u l=0.4u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xman1 armed s_n vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xman2 armed armed_n vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xman3 armed pd vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmap4 an_p armed vdda vdda sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmap5 armed_n low an_p vdda sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xman4 armed_n armed vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xman5 armed_n low vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* timer detectors
* thick-oxide trip points sit within 0.2 V of each other, so the ramp cannot start from the low trip.
* low rises late instead, and the clear runs on until t is within tens of mV of vss even after a pd of 1 ns
xmlp low t vdda vdda sg13_hv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak and long, for the late rise
xmln low t vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmhp high_n t vdda vdda sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ strong pull-up against a weak pull-down raises the trip
xmhn high_n t vss vss sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* done = nor(high_n, armed_n, pd)
xmdp1 d_p1 high_n vdda vdda sg13_hv_pmos w=0.9u l=0.4u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xmdp2 d_p2 armed_n d_p1 vdda sg13_hv_pmos w=0.9u l=0.4u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xmdp3 done pd d_p2 vdda sg13_hv_pmos w=0.9u l=0.4u as=0.306p ad=0.306p ps=2.48u pd=2.48u
xmdn1 done high_n vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmdn2 done armed_n vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmdn3 done pd vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* clear = nor(s_n, armed)
xmcp1 c_p s_n vdda vdda sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmcp2 clear armed c_p vdda sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmcn1 clear s_n vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmcn2 clear armed vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* timer
xmt1 t clear vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ clears the 1.65 pF in a few ns
xmt2 t s vdda vdda sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds t at vdda in run
xmt3 charge_p armed_n vdda vdda sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmt4 charge pd charge_p vdda sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrt0 charge r1 vss rhigh w=0.5u l=247u $ 4 x 800 kohm, 5.3 us with the capacitors, so the stretch stays above 2.5 us at bcs and 70 C
xrt1 r1 r2 vss rhigh w=0.5u l=247u
xrt2 r2 r3 vss rhigh w=0.5u l=247u
xrt3 r3 t vss rhigh w=0.5u l=247u
xct1 t vss cap_cmim w=16.55u l=16.55u $ 4 x 413.5 fF, the capbank unit, equal area with the resistors
xct2 t vss cap_cmim w=16.55u l=16.55u
xct3 t vss cap_cmim w=16.55u l=16.55u
xct4 t vss cap_cmim w=16.55u l=16.55u
.ends
