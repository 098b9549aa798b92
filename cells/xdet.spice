.subckt xdet vdda vss inp vref vbp pd rdy out_n
* header
xmh vddh pd vdda vdda sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ well under 1 mV drop at the 50 nA peak

* run = rdy and not pd, hold = not run
* thick oxide, these gates sit at vdda through the whole power-down
xmri rdy_n rdy vdda vdda sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnri rdy_n rdy vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmr1 run_p pd vdda vdda sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ twice wide for the stack of two
xmr2 run rdy_n run_p vdda sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnr1 run pd vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnr2 run rdy_n vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmhi hold run vdda vdda sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnhi hold run vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* input pair
* Bulks go to vddh. With the bulks on tail, the well swing kicked vref by over 10 mV at each reset.
xmt tail vbp vddh vddh sg13_lv_pmos w=12u l=2u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ 24 units, 15 nA, sets the delay near 1 us at the typical slope
xm1 d1 inp tail vddh sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2 um2 for a few mV of offset, leaves 0.3 V across the tail at slow
xm2 n1 vref tail vddh sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* mirror load
* Each side is four short devices in series. A long lv nmos leaks more than the 7.5 nA branch
* current at ff 70 C, which collapses the diode voltage and leaves tens of mV of offset.
xmn10 d1 d1 m10 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn11 m10 d1 m11 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn12 m11 d1 m12 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn13 m12 d1 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn20 n1 d1 m20 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn21 m20 d1 m21 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn22 m21 d1 m22 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn23 m22 d1 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn3 n1 hold vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds n1 low until run, thick because hold sits at vdda through the power-down

* starved inverter
* Every starving source is a pmos on vbp, because an nmos unit leaks more than I_u at ff 70 C
* and would neither mirror nor switch off there.
* The starving source sits on vdda, not vddh, so that the x2 preset has no path back into vddh in power-down.
* xmpw, xmns and xmpx are thick oxide. In power-down x2 and p1 sit at vdda over n1 and run at vss, and a thin gate
* there tunnels about 30 pA at ff 27 C, while a thin xmns let the stack leak 54 pA.
xmps p1 vbp vdda vdda sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ about 26 nA, lifts x2 within 100 ns after the reset
xmpw x2 n1 p1 vdda sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ starved, so its higher threshold only delays the lift of x2 after the reset
xmnc x2 tail s2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ cascode on the tail node, which sits near vref + vsg whatever vdda is
xmnw s2 n1 s3 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ trip is its vgs at the starving current, under 0.5 V at ss 0 C
xmns s3 run vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ third device in the stack, cuts the preset current until run
xmpx x2 run vdda vdda sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds x2 high until run

* regeneration into n1
xmpg p5 vbp vddh vddh sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 8 units, must stay below the tail so n1 can recover
xmpf n1 x2 p5 vddh sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* second inverter, pull-up starved
xmp8 p3 vbp vddh vddh sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ bounds the crowbar while x2 rises slowly after the reset
xmp3 a x2 p3 vddh sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmn4 a x2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u

* output nand with run
* thick oxide, because a and run sit at vss in power-down, where the thin pull-ups tunnelled 60 pA each at ff 27 C
xmp6 out_n a vdda vdda sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ the thick threshold cuts it off early as a rises, which bounds the crowbar
xmp7 out_n run vdda vdda sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmn6 out_n a n6 vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ shares its diffusion with xmn7, so it is thick as well
xmn7 n6 run vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends
