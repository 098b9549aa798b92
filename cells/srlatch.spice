.subckt srlatch vdda vss set_n clr_n pd rdy q qb osc
* q = nand(set_n, qi), qi = nand3(clr_n, q0, run), run = rdy and not pd
* power-down and a low rdy force qi high, and with set_n held high by the detector q parks low, so c1 charges first
* every device is thick oxide because the latch stays powered in power-down, where a thin-oxide nmos leaks 1 to 4 nA at ff and 70 C

* run
xmpr rdy_n rdy vdda vdda sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum size thick oxide
xmnr rdy_n rdy vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum size thick oxide
xmp0 run_p pd vdda vdda sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice wide for the stack of two
xmp01 run rdy_n run_p vdda sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn0 run pd vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn01 run rdy_n vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* set side nand
xmp1 q0 set_n vdda vdda sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ latch only drives its buffers
xmp2 q0 qi vdda vdda sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn1 q0 set_n n1 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice wide for the stack of two
xmn2 n1 qi vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* clear side nand3 with run
xmp3 qi clr_n vdda vdda sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp4 qi q0 vdda vdda sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp5 qi run vdda vdda sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn3 qi clr_n n2 vss sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ three wide for the stack of three
xmn4 n2 q0 n3 vss sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmn5 n3 run vss vss sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* q buffer, two stages to the steering and reset gates
xmp6 q1 q0 vdda vdda sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn6 q1 q0 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp7 q q1 vdda vdda sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives two switch gates and wiring, about 10 fF
xmn7 q q1 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* qb buffer
xmp8 qb1 qi vdda vdda sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn8 qb1 qi vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp9 qb qb1 vdda vdda sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same load as q
xmn9 qb qb1 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* osc buffer to the sequencer
xmp10 osc q1 vdda vdda sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the sequencer clock pins across the macro
xmn10 osc q1 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends
