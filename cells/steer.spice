.subckt steer vdda vss iout c1 c2 q qb pd rdy
* steering
* q low charges c1. vsg of the on switch is v(iout), so iout settles a weak-inversion vsg above vss
xmp1 iout q c1 vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 95 nA at under 50 mV of vsd, off with q at vdda
xmp2 iout qb c2 vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror of xmp1 so both ramps see the same drop

* reset
* thick oxide, because a thin-oxide nmos leaks 1 to 4 nA at vgs = 0 at ff and 70 C, about 1 % of the ramp current
xmn1 c1 q vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 3.3 pF from 0.4 V in under 50 ns
xmn2 c2 qb vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror of xmn1
xmn3 c1 pd vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clears c1 in power-down whatever q holds
xmn4 c2 pd vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clears c2 in power-down
xmn5 c1 rdy_n vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ keeps c1 clear after power-down until rdy
xmn6 c2 rdy_n vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpr rdy_n rdy vdda vdda sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmnr rdy_n rdy vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends
