.subckt idac vdda vss vbp trim6 trim5 trim4 trim3 trim2 trim1 trim0 pd iout

* header
xmh rail pd vdda vdda sg13_hv_pmos w=40u l=0.45u as=13.6p ad=13.6p ps=80.68u pd=80.68u $ same as the vi_bias header, so both drops cancel on vbp

* pd_n
xmpi pd_n pd vdda vdda sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmni pd_n pd vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* cascode bias
* every n-well sits on vdda, not on the rail, so the rail step at wake does not lift vbp above vdda
xmbu bias_n vbp rail vdda sg13_lv_pmos w=0.5u l=2u m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 5 nA, so vcas comes down from vdda in a few microseconds at wake
xmbd bias_n bias_n foot vss sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long, so the leakage at 70 C stays under the bias current
xmbm vcas bias_n foot vss sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmbc vcas vcas rail vdda sg13_hv_pmos w=0.5u l=2.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak thick-oxide diode, sets 90 to 190 mV across the mirror units over the corners
xmf foot pd_n vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcv vcas pd_n vdda vdda sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ parks the cascodes off at vdda in power-down

* fixed segment, 95 units
xmu fixed vbp rail vdda sg13_lv_pmos w=0.5u l=2u m=95 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit of vbp, m keeps the narrow-width current of one unit
xmc iout vcas fixed vdda sg13_hv_pmos w=0.5u l=0.45u m=95 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ thick oxide, because a thin cascode between the parked units and iout tunnels nanoamps in power-down

* bit 0, 1 unit
xmi0 trim_n0 trim0 rail rail sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xni0 trim_n0 trim0 vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmu0 unit0 vbp rail vdda sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmc0 cascode0 vcas unit0 vdda sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms0 iout trim_n0 cascode0 vdda sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long for off leakage at 70 C

* bit 1, 2 units
xmi1 trim_n1 trim1 rail rail sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xni1 trim_n1 trim1 vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmu1 unit1 vbp rail vdda sg13_lv_pmos w=0.5u l=2u m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmc1 cascode1 vcas unit1 vdda sg13_hv_pmos w=0.5u l=0.45u m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms1 iout trim_n1 cascode1 vdda sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bit 2, 4 units
xmi2 trim_n2 trim2 rail rail sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xni2 trim_n2 trim2 vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmu2 unit2 vbp rail vdda sg13_lv_pmos w=0.5u l=2u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmc2 cascode2 vcas unit2 vdda sg13_hv_pmos w=0.5u l=0.45u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms2 iout trim_n2 cascode2 vdda sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bit 3, 8 units
xmi3 trim_n3 trim3 rail rail sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xni3 trim_n3 trim3 vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmu3 unit3 vbp rail vdda sg13_lv_pmos w=0.5u l=2u m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmc3 cascode3 vcas unit3 vdda sg13_hv_pmos w=0.5u l=0.45u m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms3 iout trim_n3 cascode3 vdda sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bit 4, 16 units
xmi4 trim_n4 trim4 rail rail sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xni4 trim_n4 trim4 vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmu4 unit4 vbp rail vdda sg13_lv_pmos w=0.5u l=2u m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmc4 cascode4 vcas unit4 vdda sg13_hv_pmos w=0.5u l=0.45u m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms4 iout trim_n4 cascode4 vdda sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bit 5, 32 units
xmi5 trim_n5 trim5 rail rail sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xni5 trim_n5 trim5 vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmu5 unit5 vbp rail vdda sg13_lv_pmos w=0.5u l=2u m=32 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmc5 cascode5 vcas unit5 vdda sg13_hv_pmos w=0.5u l=0.45u m=32 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms5 iout trim_n5 cascode5 vdda sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bit 6, 64 units
xmi6 trim_n6 trim6 rail rail sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xni6 trim_n6 trim6 vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmu6 unit6 vbp rail vdda sg13_lv_pmos w=0.5u l=2u m=64 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmc6 cascode6 vcas unit6 vdda sg13_hv_pmos w=0.5u l=0.45u m=64 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms6 iout trim_n6 cascode6 vdda sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wiring, estimated
cwi iout vss 10f
cwc vcas vss 5f
.ends
