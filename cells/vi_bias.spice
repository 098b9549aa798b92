.subckt vi_bias vdda vss vref pd vbp rdy
xloop vdda vss vref pd vbp rdy rtop rtop vi_bias_loop
.ends

.subckt vi_bias_loop vdda vss vref pd vbp rdy rtop sense

* header and pd_n
xmh rail pd vdda vdda sg13_hv_pmos w=40u l=0.45u as=13.6p ad=13.6p ps=80.68u pd=80.68u $ wide for about 50 uV at 110 nA, the same drop as the idac header
xmpi pd_n pd vdda vdda sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ thick oxide, the inverter stays on vdda in power-down
xmni pd_n pd vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* reference resistor
xr0 rtop r1 vss rhigh w=0.5u l=247u $ 10 x 800 kohm, 1360 ohm/sq on 0.42 um effective width
xr1 r1 r2 vss rhigh w=0.5u l=247u
xr2 r2 r3 vss rhigh w=0.5u l=247u
xr3 r3 r4 vss rhigh w=0.5u l=247u
xr4 r4 r5 vss rhigh w=0.5u l=247u
xr5 r5 r6 vss rhigh w=0.5u l=247u
xr6 r6 r7 vss rhigh w=0.5u l=247u
xr7 r7 r8 vss rhigh w=0.5u l=247u
xr8 r8 r9 vss rhigh w=0.5u l=247u
xr9 r9 resistor_foot vss rhigh w=0.5u l=247u
xmrf resistor_foot pd_n vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ wide, about 60 uV at 50 nA

* loop line
xmr xr vgl rail vdda sg13_lv_pmos w=0.5u l=1u m=20 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 50 nA, five times xmd
xmrc rtop vgl xr vdda sg13_lv_pmos w=2u l=0.5u m=20 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ self-cascode at eight times the aspect ratio, so xmr and xmd stay saturated at the same drain voltage
xmd xd vgl rail vdda sg13_lv_pmos w=0.5u l=1u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmdc vgl vgl xd vdda sg13_lv_pmos w=2u l=0.5u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ota
xmt tail vbp rail vdda sg13_lv_pmos w=0.5u l=2u m=24 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 15 nA
xmp1 mirror vref_gate tail tail sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp2 gain_gate sense tail tail sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn1 mirror mirror gain_source vss sg13_lv_nmos w=0.5u l=2u m=6 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ half the length of xmg, which keeps xmn2 out of triode at the fast corner
xmn2 gain_gate mirror gain_source vss sg13_lv_nmos w=0.5u l=2u m=6 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcc gain_gate vss cap_cmim w=18u l=18u $ 0.5 pF to vss, because across the gain device it charged through the source resistor and slowed start-up

* gain device and replica
xmg xg gain_gate gain_source vss sg13_lv_nmos w=0.5u l=4u m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 10 nA
xmgc vgl gain_gate xg vss sg13_lv_nmos w=8u l=1u m=8 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ wide top, so xmg gets over 100 mV and the replica ratio no longer follows vdda
xmgr xgr gain_gate gain_source vss sg13_lv_nmos w=0.5u l=4u m=20 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 25 nA for 40 units on vbp, halves the settling time of the vbp line
xmgrc vbp gain_gate xgr vss sg13_lv_nmos w=8u l=1u m=20 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmsr gain_source pd_n s0 vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ opens the source resistor in power-down, the thin gain devices leak nanoamps at Vgs = 0
xrs0 s0 s1 vss rhigh w=0.5u l=247u $ 9 x 800 kohm, about 0.36 V at 50 nA, cuts the gain device gm
xrs1 s1 s2 vss rhigh w=0.5u l=247u
xrs2 s2 s3 vss rhigh w=0.5u l=247u
xrs3 s3 s4 vss rhigh w=0.5u l=247u
xrs4 s4 s5 vss rhigh w=0.5u l=247u
xrs5 s5 s6 vss rhigh w=0.5u l=247u
xrs6 s6 s7 vss rhigh w=0.5u l=247u
xrs7 s7 s8 vss rhigh w=0.5u l=247u
xrs8 s8 vss vss rhigh w=0.5u l=247u

* vbp line
xmb vbp vbp rail vdda sg13_lv_pmos w=0.5u l=2u m=40 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmls line_rail pd rail vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ opens the feed of xmwp, which would leak from the parked rail into a node held at vss

* start-up
xmsv vref_gate pd_n vref vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ opens in power-down and lets the xmp1 gate follow the parked tail, because held at vref it tunnels from the tail
xmsw sense_ref pd_n vref vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xms start rtop sense_ref sense_ref sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ on while rtop is well below vref, so the release follows the current in the resistor
xmsn start gain_source start_foot vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmkd kick start kick_low vss sg13_lv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ stacked, so the off leakage at 70 C stays below xmk
xmkd2 kick_low start start_foot vss sg13_lv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmsf start_foot pd_n vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmk kick vbp rail vdda sg13_lv_pmos w=0.5u l=2u m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ draws nothing once kick is high
xmj gain_gate kick sense_ref vdda sg13_lv_pmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ fed from vref, so the gain gate is never driven above 0.4 V. The n-well sits on vdda because the gain gate floats up in power-down and would forward-bias the drain

* wake pull-down
* xmw pulls the gain gate from vdda down to vref at wake and lets go once the vbp line carries current. the kick cannot do it, because the parked gain source releases start at once
xmw gain_gate wake_gate sense_ref vdda sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ thick oxide, its gate sits at vss through the whole power-down
xmwp wake_gate vbp line_rail vdda sg13_lv_pmos w=0.5u l=2u m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 5 nA, draws nothing once wake_gate is high

* power-down parking
* internal nodes are parked at vdda and thick footers open every path to vss, which leaves no voltage across thin gates. wake_gate is held at vss
xmcl vgl pd_n vdda vdda sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmcb vbp pd_n vdda vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clears the vbp line within 1 us
xmck kick pd_n vdda vdda sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmcg gain_gate pd gain_source vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmcw wake_gate pd vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmcs gain_gate pd_n vdda vdda sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ charges the gain gate and xcc at entry, leakage alone took milliseconds
xmcr rtop pd_n vdda vdda sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmct start pd_n vdda vdda sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ parked high, because with start at vss the xmsn gate tunnels from the parked gain source

* ready, provisional inverter of pd
xmyn rdy pd vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmyp rdy pd vdda vdda sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* wiring, estimated
cwl vgl vss 5f
cwr rtop vss 5f
cwg gain_gate vss 3f
.ends
