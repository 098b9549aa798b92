.subckt idac vdda vss vbp trim6 trim5 trim4 trim3 trim2 trim1 trim0 pd iout

* header
xmh rail pd vdda vdda sg13_hv_pmos w=40u l=0.45u as=13.6p ad=13.6p ps=80.68u pd=80.68u $ same as the vi_bias header, so both drops cancel on vbp

* pd_n
xmpi pd_n pd vdda vdda sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmni pd_n pd vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* cascode bias
* the unit wells sit on vdda, not on the rail, so the rail step at wake does not lift vbp above vdda
xmbu bias_n vbp rail vdda sg13_lv_pmos w=0.5u l=2u m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 5 nA, so vcas comes down from vdda in a few microseconds at wake
xmbd bias_n bias_n foot vss sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long, so the leakage at 70 C stays under the bias current
xmbm vcas bias_n foot vss sg13_lv_nmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmbc vcas vcas rail vdda sg13_hv_pmos w=0.5u l=2.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak thick-oxide diode, sets 90 to 190 mV across the mirror units over the corners
xmf foot pd_n vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcv vcas pd_n vdda vdda sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ parks the cascodes off at vdda in power-down

* fixed segment, 95 units
xmu fixed vbp rail vdda sg13_lv_pmos w=0.5u l=2u m=95 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ unit of vbp, m keeps the narrow-width current of one unit
xmc iout vcas fixed vdda sg13_hv_pmos w=0.5u l=0.45u m=95 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ thick oxide, because a thin cascode between the parked units and iout tunnels nanoamps in power-down

* trim decode
* every gate runs from pd_n, so in power-down the decode and the switch gates sit at vss
* bits 0 and 1
xmi0 trim_n0 trim0 pd_n pd_n sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xni0 trim_n0 trim0 vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmi1 trim_n1 trim1 pd_n pd_n sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xni1 trim_n1 trim1 vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* rows, full_n<r> low once trim6..trim5 exceeds r
xmr0a row_stack0 trim6 pd_n pd_n sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmr0b full_n0 trim5 row_stack0 pd_n sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnr0a full_n0 trim6 vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnr0b full_n0 trim5 vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmr1 full_n1 trim6 pd_n pd_n sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnr1 full_n1 trim6 vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmr2a full_n2 trim6 pd_n pd_n sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmr2b full_n2 trim5 pd_n pd_n sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnr2a full_n2 trim6 row_sink2 vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnr2b row_sink2 trim5 vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* columns, column_n<c> low once trim4..trim2 exceeds c
xmk0a column_stack0a trim4 pd_n pd_n sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmk0b column_stack0b trim3 column_stack0a pd_n sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmk0c column_n0 trim2 column_stack0b pd_n sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnk0a column_n0 trim4 vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnk0b column_n0 trim3 vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnk0c column_n0 trim2 vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmk1a column_stack1 trim4 pd_n pd_n sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmk1b column_n1 trim3 column_stack1 pd_n sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnk1a column_n1 trim4 vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnk1b column_n1 trim3 vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmk2a column_stack2 trim4 pd_n pd_n sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmk2b column_n2 trim3 column_stack2 pd_n sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmk2c column_n2 trim2 column_stack2 pd_n sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnk2a column_n2 trim4 vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnk2b column_n2 trim3 column_sink2 vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnk2c column_sink2 trim2 vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmk3 column_n3 trim4 pd_n pd_n sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnk3 column_n3 trim4 vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmk4a column_n4 trim4 pd_n pd_n sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmk4b column_stack4 trim3 pd_n pd_n sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmk4c column_n4 trim2 column_stack4 pd_n sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnk4a column_n4 trim4 column_sink4 vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnk4b column_sink4 trim3 vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnk4c column_sink4 trim2 vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmk5a column_n5 trim4 pd_n pd_n sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmk5b column_n5 trim3 pd_n pd_n sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnk5a column_n5 trim4 column_sink5 vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnk5b column_sink5 trim3 vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmk6a column_n6 trim4 pd_n pd_n sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmk6b column_n6 trim3 pd_n pd_n sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmk6c column_n6 trim2 pd_n pd_n sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnk6a column_n6 trim4 column_sink6a vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnk6b column_sink6a trim3 column_sink6b vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnk6c column_sink6b trim2 vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* switched paths
* the switched cascodes have their wells on the rail. their drains sit near iout in power-down, and the junction leakage is then held to the header's off current

* bit 0, 1 unit
xmu0 unit0 vbp rail vdda sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmc0 cascode0 vcas unit0 rail sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms0 iout trim_n0 cascode0 vdda sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long for off leakage at 70 C

* bit 1, 2 units
xmu1 unit1 vbp rail vdda sg13_lv_pmos w=0.5u l=2u m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmc1 cascode1 vcas unit1 rail sg13_hv_pmos w=0.5u l=0.45u m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xms1 iout trim_n1 cascode1 vdda sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* segments of 4 units for trim6..trim2, 8 to a row
* segment k is on once trim6..trim2 reaches k, through its full_n switch when its row is full, or through its column_n switch and the partial switch of its row once the rows below are full
* the segment switches are narrow, so that iout sees about the junction load of the binary bits, and long for off leakage at 70 C
xrow1 iout full_n0 partial1 vdda sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrow2 iout full_n1 partial2 vdda sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrow3 iout full_n2 partial3 vdda sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* row 0, segments 1 to 8
xsu1 segment1 vbp rail vdda sg13_lv_pmos w=0.5u l=2u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsc1 segment_out1 vcas segment1 rail sg13_hv_pmos w=0.5u l=0.45u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsf1 iout full_n0 segment_out1 vdda sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsk1 iout column_n0 segment_out1 vdda sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsu2 segment2 vbp rail vdda sg13_lv_pmos w=0.5u l=2u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsc2 segment_out2 vcas segment2 rail sg13_hv_pmos w=0.5u l=0.45u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsf2 iout full_n0 segment_out2 vdda sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsk2 iout column_n1 segment_out2 vdda sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsu3 segment3 vbp rail vdda sg13_lv_pmos w=0.5u l=2u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsc3 segment_out3 vcas segment3 rail sg13_hv_pmos w=0.5u l=0.45u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsf3 iout full_n0 segment_out3 vdda sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsk3 iout column_n2 segment_out3 vdda sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsu4 segment4 vbp rail vdda sg13_lv_pmos w=0.5u l=2u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsc4 segment_out4 vcas segment4 rail sg13_hv_pmos w=0.5u l=0.45u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsf4 iout full_n0 segment_out4 vdda sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsk4 iout column_n3 segment_out4 vdda sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsu5 segment5 vbp rail vdda sg13_lv_pmos w=0.5u l=2u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsc5 segment_out5 vcas segment5 rail sg13_hv_pmos w=0.5u l=0.45u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsf5 iout full_n0 segment_out5 vdda sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsk5 iout column_n4 segment_out5 vdda sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsu6 segment6 vbp rail vdda sg13_lv_pmos w=0.5u l=2u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsc6 segment_out6 vcas segment6 rail sg13_hv_pmos w=0.5u l=0.45u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsf6 iout full_n0 segment_out6 vdda sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsk6 iout column_n5 segment_out6 vdda sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsu7 segment7 vbp rail vdda sg13_lv_pmos w=0.5u l=2u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsc7 segment_out7 vcas segment7 rail sg13_hv_pmos w=0.5u l=0.45u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsf7 iout full_n0 segment_out7 vdda sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsk7 iout column_n6 segment_out7 vdda sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsu8 segment8 vbp rail vdda sg13_lv_pmos w=0.5u l=2u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsc8 segment_out8 vcas segment8 rail sg13_hv_pmos w=0.5u l=0.45u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsf8 iout full_n0 segment_out8 vdda sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* row 1, segments 9 to 16
xsu9 segment9 vbp rail vdda sg13_lv_pmos w=0.5u l=2u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsc9 segment_out9 vcas segment9 rail sg13_hv_pmos w=0.5u l=0.45u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsf9 iout full_n1 segment_out9 vdda sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsk9 partial1 column_n0 segment_out9 vdda sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsu10 segment10 vbp rail vdda sg13_lv_pmos w=0.5u l=2u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsc10 segment_out10 vcas segment10 rail sg13_hv_pmos w=0.5u l=0.45u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsf10 iout full_n1 segment_out10 vdda sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsk10 partial1 column_n1 segment_out10 vdda sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsu11 segment11 vbp rail vdda sg13_lv_pmos w=0.5u l=2u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsc11 segment_out11 vcas segment11 rail sg13_hv_pmos w=0.5u l=0.45u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsf11 iout full_n1 segment_out11 vdda sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsk11 partial1 column_n2 segment_out11 vdda sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsu12 segment12 vbp rail vdda sg13_lv_pmos w=0.5u l=2u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsc12 segment_out12 vcas segment12 rail sg13_hv_pmos w=0.5u l=0.45u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsf12 iout full_n1 segment_out12 vdda sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsk12 partial1 column_n3 segment_out12 vdda sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsu13 segment13 vbp rail vdda sg13_lv_pmos w=0.5u l=2u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsc13 segment_out13 vcas segment13 rail sg13_hv_pmos w=0.5u l=0.45u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsf13 iout full_n1 segment_out13 vdda sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsk13 partial1 column_n4 segment_out13 vdda sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsu14 segment14 vbp rail vdda sg13_lv_pmos w=0.5u l=2u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsc14 segment_out14 vcas segment14 rail sg13_hv_pmos w=0.5u l=0.45u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsf14 iout full_n1 segment_out14 vdda sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsk14 partial1 column_n5 segment_out14 vdda sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsu15 segment15 vbp rail vdda sg13_lv_pmos w=0.5u l=2u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsc15 segment_out15 vcas segment15 rail sg13_hv_pmos w=0.5u l=0.45u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsf15 iout full_n1 segment_out15 vdda sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsk15 partial1 column_n6 segment_out15 vdda sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsu16 segment16 vbp rail vdda sg13_lv_pmos w=0.5u l=2u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsc16 segment_out16 vcas segment16 rail sg13_hv_pmos w=0.5u l=0.45u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsf16 iout full_n1 segment_out16 vdda sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* row 2, segments 17 to 24
xsu17 segment17 vbp rail vdda sg13_lv_pmos w=0.5u l=2u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsc17 segment_out17 vcas segment17 rail sg13_hv_pmos w=0.5u l=0.45u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsf17 iout full_n2 segment_out17 vdda sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsk17 partial2 column_n0 segment_out17 vdda sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsu18 segment18 vbp rail vdda sg13_lv_pmos w=0.5u l=2u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsc18 segment_out18 vcas segment18 rail sg13_hv_pmos w=0.5u l=0.45u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsf18 iout full_n2 segment_out18 vdda sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsk18 partial2 column_n1 segment_out18 vdda sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsu19 segment19 vbp rail vdda sg13_lv_pmos w=0.5u l=2u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsc19 segment_out19 vcas segment19 rail sg13_hv_pmos w=0.5u l=0.45u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsf19 iout full_n2 segment_out19 vdda sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsk19 partial2 column_n2 segment_out19 vdda sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsu20 segment20 vbp rail vdda sg13_lv_pmos w=0.5u l=2u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsc20 segment_out20 vcas segment20 rail sg13_hv_pmos w=0.5u l=0.45u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsf20 iout full_n2 segment_out20 vdda sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsk20 partial2 column_n3 segment_out20 vdda sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsu21 segment21 vbp rail vdda sg13_lv_pmos w=0.5u l=2u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsc21 segment_out21 vcas segment21 rail sg13_hv_pmos w=0.5u l=0.45u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsf21 iout full_n2 segment_out21 vdda sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsk21 partial2 column_n4 segment_out21 vdda sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsu22 segment22 vbp rail vdda sg13_lv_pmos w=0.5u l=2u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsc22 segment_out22 vcas segment22 rail sg13_hv_pmos w=0.5u l=0.45u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsf22 iout full_n2 segment_out22 vdda sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsk22 partial2 column_n5 segment_out22 vdda sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsu23 segment23 vbp rail vdda sg13_lv_pmos w=0.5u l=2u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsc23 segment_out23 vcas segment23 rail sg13_hv_pmos w=0.5u l=0.45u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsf23 iout full_n2 segment_out23 vdda sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsk23 partial2 column_n6 segment_out23 vdda sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsu24 segment24 vbp rail vdda sg13_lv_pmos w=0.5u l=2u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsc24 segment_out24 vcas segment24 rail sg13_hv_pmos w=0.5u l=0.45u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsf24 iout full_n2 segment_out24 vdda sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* row 3, segments 25 to 31
xsu25 segment25 vbp rail vdda sg13_lv_pmos w=0.5u l=2u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsc25 segment_out25 vcas segment25 rail sg13_hv_pmos w=0.5u l=0.45u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsk25 partial3 column_n0 segment_out25 vdda sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsu26 segment26 vbp rail vdda sg13_lv_pmos w=0.5u l=2u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsc26 segment_out26 vcas segment26 rail sg13_hv_pmos w=0.5u l=0.45u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsk26 partial3 column_n1 segment_out26 vdda sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsu27 segment27 vbp rail vdda sg13_lv_pmos w=0.5u l=2u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsc27 segment_out27 vcas segment27 rail sg13_hv_pmos w=0.5u l=0.45u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsk27 partial3 column_n2 segment_out27 vdda sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsu28 segment28 vbp rail vdda sg13_lv_pmos w=0.5u l=2u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsc28 segment_out28 vcas segment28 rail sg13_hv_pmos w=0.5u l=0.45u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsk28 partial3 column_n3 segment_out28 vdda sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsu29 segment29 vbp rail vdda sg13_lv_pmos w=0.5u l=2u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsc29 segment_out29 vcas segment29 rail sg13_hv_pmos w=0.5u l=0.45u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsk29 partial3 column_n4 segment_out29 vdda sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsu30 segment30 vbp rail vdda sg13_lv_pmos w=0.5u l=2u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsc30 segment_out30 vcas segment30 rail sg13_hv_pmos w=0.5u l=0.45u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsk30 partial3 column_n5 segment_out30 vdda sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsu31 segment31 vbp rail vdda sg13_lv_pmos w=0.5u l=2u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsc31 segment_out31 vcas segment31 rail sg13_hv_pmos w=0.5u l=0.45u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsk31 partial3 column_n6 segment_out31 vdda sg13_lv_pmos w=0.15u l=4u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* wiring, estimated
cwi iout vss 10f
cwc vcas vss 5f
.ends
