.subckt vi_bias vdda vss vref pd vbp rdy
xloop vdda vss vref pd vbp rdy rtop rtop vi_bias_loop
.ends

.subckt vi_bias_loop vdda vss vref pd vbp rdy rtop sense

* header and pd_n
xmh rail pd vdda vdda sg13_hv_pmos w=40u l=0.45u as=13.6p ad=13.6p ps=80.68u pd=80.68u $ wide for about 70 uV at 160 nA, near the drop of the idac header
xmpi pd_n pd vdda vdda sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ thick oxide, the inverter stays on vdda in power-down
xmni pd_n pd vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* reference resistor
xr0 rtop r1 vss rhigh w=0.5u l=238.3u $ 10 x 772 kohm, 1360 ohm/sq on 0.42 um effective width. the value centres the trimmed codes of the slow and fast corners in the range
xr1 r1 r2 vss rhigh w=0.5u l=238.3u
xr2 r2 r3 vss rhigh w=0.5u l=238.3u
xr3 r3 r4 vss rhigh w=0.5u l=238.3u
xr4 r4 r5 vss rhigh w=0.5u l=238.3u
xr5 r5 r6 vss rhigh w=0.5u l=238.3u
xr6 r6 r7 vss rhigh w=0.5u l=238.3u
xr7 r7 r8 vss rhigh w=0.5u l=238.3u
xr8 r8 r9 vss rhigh w=0.5u l=238.3u
xr9 r9 resistor_foot vss rhigh w=0.5u l=238.3u
xmrf resistor_foot pd_n vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ wide, about 60 uV at 50 nA

* loop line
* both sides carry 50 nA and sit on equal rhigh legs of 0.16 V, which divide their threshold mismatch by about six
xrlr rail loop_leg vss rhigh w=0.5u l=988u $ 3.2 Mohm
xrld rail diode_leg vss rhigh w=0.5u l=988u
xmr xr vgl loop_leg vdda sg13_lv_pmos w=0.5u l=2u m=20 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 50 nA, the same as xmd
xmrc rtop vgl xr vdda sg13_lv_pmos w=2u l=0.5u m=10 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ self-cascode at eight times the aspect ratio, so xmr and xmd stay saturated at the same drain voltage
xmd xd vgl diode_leg vdda sg13_lv_pmos w=0.5u l=2u m=20 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmdc vgl vgl xd vdda sg13_lv_pmos w=2u l=0.5u m=10 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ota
xmt tail vbp rail vdda sg13_lv_pmos w=0.5u l=2u m=24 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 15 nA
xmp1 mirror vref_gate tail tail sg13_lv_pmos w=2u l=4u m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 48 um2 a side for the offset
xmp2 gain_gate sense tail tail sg13_lv_pmos w=2u l=4u m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn1 mirror mirror gain_source vss sg13_lv_nmos w=1u l=16u m=3 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 48 um2 for the offset
xmn2 gain_gate mirror gain_source vss sg13_lv_nmos w=1u l=16u m=3 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcc gain_gate vss cap_cmim w=25.5u l=25.5u $ 1 pF to vss for the margin with the 48 um2 load. across the gain device it charged through the source resistor and slowed start-up

* gain device and replica
* each has its own leg of 0.2 V above a shared resistor of 0.06 V. the legs set the ratio, the shared part the gain gate level
xmg xg gain_gate gain_leg vss sg13_lv_nmos w=0.5u l=8u m=20 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 50 nA
xmgc vgl gain_gate xg vss sg13_lv_nmos w=8u l=1u m=20 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ wide top, so xmg gets over 100 mV and the replica ratio no longer follows vdda
xmgr xgr gain_gate replica_leg vss sg13_lv_nmos w=0.5u l=8u m=15 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 37.5 nA for 120 pairs on vbp
xmgrc vbp gain_gate xgr vss sg13_lv_nmos w=8u l=1u m=15 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrlg gain_leg gain_source vss rhigh w=0.5u l=1235u $ 4 Mohm
xrlgr replica_leg gain_source vss rhigh w=0.5u l=1544u $ 5 Mohm, 37.5 nA and the 2.5 nA of the ready copy
xmsr gain_source pd_n s0 vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ opens the source resistors in power-down, the thin gain devices leak nanoamps at Vgs = 0
xrs s0 vss vss rhigh w=0.5u l=176u $ 570 kohm, 0.06 V at 105 nA

* vbp line
* 120 stacked pairs of idac units, 0.31 nA a pair, as twelve instances of each half because the kit draws one width for a whole m group
xmb0a stack0 vbp rail vdda sg13_lv_pmos w=0.5u l=2u m=10 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmb0b vbp vbp stack0 vdda sg13_lv_pmos w=0.5u l=2u m=10 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmb1a stack1 vbp rail vdda sg13_lv_pmos w=0.5u l=2u m=10 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmb1b vbp vbp stack1 vdda sg13_lv_pmos w=0.5u l=2u m=10 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmb2a stack2 vbp rail vdda sg13_lv_pmos w=0.5u l=2u m=10 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmb2b vbp vbp stack2 vdda sg13_lv_pmos w=0.5u l=2u m=10 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmb3a stack3 vbp rail vdda sg13_lv_pmos w=0.5u l=2u m=10 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmb3b vbp vbp stack3 vdda sg13_lv_pmos w=0.5u l=2u m=10 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmb4a stack4 vbp rail vdda sg13_lv_pmos w=0.5u l=2u m=10 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmb4b vbp vbp stack4 vdda sg13_lv_pmos w=0.5u l=2u m=10 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmb5a stack5 vbp rail vdda sg13_lv_pmos w=0.5u l=2u m=10 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmb5b vbp vbp stack5 vdda sg13_lv_pmos w=0.5u l=2u m=10 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmb6a stack6 vbp rail vdda sg13_lv_pmos w=0.5u l=2u m=10 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmb6b vbp vbp stack6 vdda sg13_lv_pmos w=0.5u l=2u m=10 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmb7a stack7 vbp rail vdda sg13_lv_pmos w=0.5u l=2u m=10 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmb7b vbp vbp stack7 vdda sg13_lv_pmos w=0.5u l=2u m=10 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmb8a stack8 vbp rail vdda sg13_lv_pmos w=0.5u l=2u m=10 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmb8b vbp vbp stack8 vdda sg13_lv_pmos w=0.5u l=2u m=10 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmb9a stack9 vbp rail vdda sg13_lv_pmos w=0.5u l=2u m=10 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmb9b vbp vbp stack9 vdda sg13_lv_pmos w=0.5u l=2u m=10 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmb10a stack10 vbp rail vdda sg13_lv_pmos w=0.5u l=2u m=10 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmb10b vbp vbp stack10 vdda sg13_lv_pmos w=0.5u l=2u m=10 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmb11a stack11 vbp rail vdda sg13_lv_pmos w=0.5u l=2u m=10 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmb11b vbp vbp stack11 vdda sg13_lv_pmos w=0.5u l=2u m=10 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmls line_rail pd rail vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ opens the feed of xmwp, which would leak from the parked rail into a node held at vss

* start-up
xmsv vref_gate pd_n vref vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ opens in power-down and lets the xmp1 gate follow the parked tail, because held at vref it tunnels from the tail
xmsw sense_ref pd_n vref vss sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ wide, the gain gate empties through it at wake
xms start rtop sense_ref sense_ref sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ on while rtop is well below vref, so the release follows the current in the resistor
xmsn start replica_leg start_foot vss sg13_lv_nmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmkd kick start kick_low vss sg13_lv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ stacked, so the off leakage at 70 C stays below xmk
xmkd2 kick_low start start_foot vss sg13_lv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmsf start_foot pd_n vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmk kick vbp rail vdda sg13_lv_pmos w=0.5u l=2u m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ draws nothing once kick is high
xmj gain_gate kick sense_ref vdda sg13_lv_pmos w=16u l=0.5u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ fed from vref, so the gain gate is never driven above 0.4 V. The n-well sits on vdda because the gain gate floats up in power-down and would forward-bias the drain

* wake pull-down
* xmw pulls the gain gate from vdda down to vref at wake and lets go once the vbp line carries current. the kick cannot do it, because the parked gain source releases start at once
xmw gain_gate wake_gate sense_ref vdda sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ thick oxide, its gate sits at vss through the whole power-down
xmwp wake_gate vbp line_rail vdda sg13_lv_pmos w=0.5u l=2u m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 5 nA, draws nothing once wake_gate is high
* xmw stops about a threshold above wake_gate, near 0.75 V at the slow corner, so xmwl takes the gain gate the rest of the way to vref
xmwi wake_n wake_gate vdda vdda sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmwn wake_n wake_gate vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmwl gain_gate wake_n sense_ref vss sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u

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

* ready comparison
* five vbp units against one unit of the replica, so ready_sense rises once the vbp line carries 80 % of the current that the gain gate asks for
xmyt ready_top pd rail vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmy ready_sense vbp ready_top vdda sg13_lv_pmos w=0.5u l=2u m=5 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 5 units, 3.1 nA when settled
xmyn ready_copy gain_gate replica_leg vss sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ one unit of the replica, 2.5 nA
xmyk ready_cascode gain_gate ready_copy vss sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ cascode as on the replica. without it the copy's drain followed vdda and took its extra current from the replica leg, 0.9 % of charge current over the supply range at slow
xmys ready_sense pd_n ready_cascode vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmyc ready_sense pd vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ready latch, cleared by pd
* xcq starts it cleared on a supply ramp, where pd may stay low
xcq ready_q vss cap_cmim w=4u l=4u $ 25 fF, ten times the node
* set only once wake_gate and kick are high as well. at wake the copy follows the parked replica leg for the first microseconds, and on a supply ramp vbp lags vdda
xmqp1 latch_mid pd vdda vdda sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmqp2 ready_q ready_qn latch_mid vdda sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmqn1 ready_q pd vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmqn2 ready_q ready_qn vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmup1 set_mid ready_sense vdda vdda sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmup2 set_mid wake_gate vdda vdda sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmup3 set_mid kick vdda vdda sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmup4 ready_qn ready_q set_mid vdda sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmun1 ready_qn ready_sense set_low vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmun2 set_low wake_gate set_lower vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmun3 set_lower kick vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmun4 ready_qn ready_q vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* rdy delay
* the latch sets with the vbp line near 80 % of its current, and the line takes about two more time constants to come within 2 %. rdy follows the set once five vbp units have charged 50 fF to the inverter threshold, and falls at once with pd
xmdu delay_source vbp rail vdda sg13_lv_pmos w=0.5u l=2u m=5 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ five vbp units, about 3 nA
xmdp delay ready_qn delay_source vdda sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcd delay vss cap_cmim w=6u l=6u $ 50 fF, about 10 us to the inverter threshold
xmdn delay ready_qn vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmip delay_n delay vdda vdda sg13_hv_pmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmin delay_n delay vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmop rdy delay_n vdda vdda sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives about 25 fF
xmon rdy delay_n vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wiring, estimated
cwl vgl vss 5f
cwr rtop vss 5f
cwg gain_gate vss 3f
.ends
