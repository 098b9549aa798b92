.subckt vi_bias vdda vss vref pd vbp vbn
xloop vdda vss vref pd vbp vbn rtop rtop vi_bias_loop
.ends

.subckt vi_bias_loop vdda vss vref pd vbp vbn rtop sense

* header and pd_n
xmh rail pd vdda vdda sg13_hv_pmos w=40u l=0.45u as=13.6p ad=13.6p ps=80.68u pd=80.68u $ wide for about 50 uV at 90 nA, the same drop as the idac header
xmpi pd_n pd vdda vdda sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmni pd_n pd vss vss sg13_lv_nmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u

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
xr9 r9 vss vss rhigh w=0.5u l=247u

* loop line
xmr xr vgl rail rail sg13_lv_pmos w=0.5u l=1u m=20 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 50 nA, five times xmd
xmrc rtop vgl xr rail sg13_lv_pmos w=1u l=0.3u m=20 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ self-cascode, holds xmr and xmd at the same drain voltage
xmd xd vgl rail rail sg13_lv_pmos w=0.5u l=1u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmdc vgl vgl xd rail sg13_lv_pmos w=1u l=0.3u m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ota
xmt tail vbp rail rail sg13_lv_pmos w=0.5u l=2u m=24 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 15 nA
xmp1 mirror vref tail tail sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp2 gain_gate sense tail tail sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn1 mirror mirror gain_source vss sg13_lv_nmos w=0.5u l=2u m=6 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same density as xmg, so the output balances at the gain gate
xmn2 gain_gate mirror gain_source vss sg13_lv_nmos w=0.5u l=2u m=6 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcc gain_gate gain_source cap_cmim w=36u l=36u $ 1.9 pF, a cap to vss is bypassed through gain_source by the ota mirror current

* gain device and replica
xmg xg gain_gate gain_source vss sg13_lv_nmos w=0.5u l=2u m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 10 nA
xmgc vgl gain_gate xg vss sg13_lv_nmos w=1u l=0.5u m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmgr xgr gain_gate gain_source vss sg13_lv_nmos w=0.5u l=2u m=10 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 12.5 nA for 20 units on vbp
xmgrc vbp gain_gate xgr vss sg13_lv_nmos w=1u l=0.5u m=10 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrs0 gain_source s1 vss rhigh w=0.5u l=247u $ 12 x 800 kohm, about 0.36 V, cuts the gain device gm about seven times
xrs1 s1 s2 vss rhigh w=0.5u l=247u
xrs2 s2 s3 vss rhigh w=0.5u l=247u
xrs3 s3 s4 vss rhigh w=0.5u l=247u
xrs4 s4 s5 vss rhigh w=0.5u l=247u
xrs5 s5 s6 vss rhigh w=0.5u l=247u
xrs6 s6 s7 vss rhigh w=0.5u l=247u
xrs7 s7 s8 vss rhigh w=0.5u l=247u
xrs8 s8 s9 vss rhigh w=0.5u l=247u
xrs9 s9 s10 vss rhigh w=0.5u l=247u
xrs10 s10 s11 vss rhigh w=0.5u l=247u
xrs11 s11 vss vss rhigh w=0.5u l=247u

* vbp and vbn lines
xmb vbp vbp rail rail sg13_lv_pmos w=0.5u l=2u m=20 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmbn vbn vbp rail rail sg13_lv_pmos w=0.5u l=2u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmnb vbn vbn vss vss sg13_lv_nmos w=0.5u l=2u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* start-up
xmj gain_gate kick rail rail sg13_lv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ pulls the gain gate up until xmk sees current on vbp
xmk kick vbp rail rail sg13_lv_pmos w=0.5u l=2u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* power-down clamps
xmcl vgl pd_n vdda vdda sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmcb vbp pd_n vdda vdda sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmcg gain_gate pd gain_source vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmcs gain_source pd vss vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmcn vbn pd vss vss sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmck kick pd kick_low vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ stacked to keep leakage off kick at 70 C
xmck2 kick_low pd vss vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* wiring, estimated
cwl vgl vss 5f
cwr rtop vss 5f
cwg gain_gate vss 3f
.ends
