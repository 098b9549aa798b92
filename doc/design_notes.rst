Design notes
============

Each entry is a failure met while building the first cut, with its cause and the fix.

Simulation of the whole core
----------------------------

Load inverter connected backwards
   The sg13g2_inv_1 that stands for the sequencer input was connected with its output on osc, so the latch fought it and osc sat at 0.16 V. The kit cell lists its output first (Y A VDD VSS), and the benches now follow that order.

Metastable latch from the operating point
   ngspice found the operating point of the running core with the latch at mid-rail, where it stayed for tens of microseconds. The core benches now start the latch parked with an initial condition on its two inner nodes, and the first period, which starts from that point, is not measured.

Timestep too small at each crossing
   Every core run stopped with a timestep of 6e-20 s at the regenerative edge of a detector (reported at vref). A 2 ns step limit avoided it at five times the run time. The cause was the default charge tolerance of 10 fC, which is larger than the charge on most nodes of a circuit biased at nanoamperes. All runs now set chgtol=1e-17, together with rshunt=1e12, and need no step limit.

Timestep too small at the slow corner
   With chgtol alone, runs at ss and 0 C still stopped at a crossing. The absolute current tolerance of 1 pA was the next coarse setting, against bias units of 0.6 nA, and abstol=1e-14 cleared it without a longer run. A command bench that still meets a timestep too small runs that deck once more with trtol=1 and counts it in its retries figure.

Trim bench past its time-out
   In the first CI run the trim bench at the fast corner had not finished after 20 minutes, because its nine core runs ran one after another on a loaded machine. The independent runs now go three at a time and the time-out is 45 minutes.

Simulator shunt in the power-down figures
   The rshunt of 1e12 ohm that every run sets also reaches the inner nodes of the kit's PSP devices, up to five on a thick-oxide device (source, drain, gate and two bulk nodes) and fewer on a thin one. Each node at vdda adds 1.32 pA at 1.32 V, so every thick PMOS that stays powered in power-down costs 3 to 7 pA whatever its leakage. With the detectors on thick oxide, a copy of the pd_blocks deck without rshunt gave 0.18 nA at ff and 27 C against 0.89 nA with it, and the 0.18 nA of pd_stretch is nearly all shunt. Further cuts in the power-down figure must therefore come from fewer devices and nodes held at vdda rather than from longer or thicker devices.

Thin-oxide NMOS leakage at the fast corner
   A thin-oxide NMOS leaks 1 to 4 nA at zero gate voltage at ff and 70 C, whatever its length (most near l=0.5u). Every device that stays powered in power-down (latch, pd inverters, clamps) and the reset switches on c1 and c2 are thick oxide, and the NMOS bias unit on vbn is an sg13_hv_nmos.

Bias chain
----------

PMOS width does not scale the current
   A w=32u l=2u PMOS in weak inversion carried 4 to 22 times the current of a w=0.5u unit instead of 64 times, because of the narrow-width effect. Every multiple of a bias unit is drawn as copies of the unit.

Offset from low OTA gain
   The thin NMOS load of the OTA has an Early voltage near 1.5 V, and with the gain gate well above the OTA mirror node the offset reached 6 mV. The OTA load now returns to the degenerated source of the gain device at the same current density, and the gain devices are twice as long as the load. The offset is under 0.3 mV at every corner.

No phase margin with an undegenerated gain device
   The gain device had more transconductance than the OTA, and the loop had 5 degrees of margin. The gain and replica devices share a source resistor of rhigh (about 0.36 V), which also sets the gain gate near 0.45 V.

Supply sensitivity of 1.1%
   The self-cascoded mirrors of the loop and replica lines left their lower devices in triode, so the mirror ratios followed vdda and the idac output moved 1.1% over 1.08 to 1.32 V. Wider upper devices give each lower device over 100 mV, and the figure fell to 0.12%.

vbp kicked above vdda on wake
   The wells of the idac units sat on the switched rail, and the rail step coupled vbp up to 1.5 V. Every PMOS well of the bias chain is on vdda.

Start-up on a supply ramp
   The start-up was released by current on vbp, which starts at 0 V on a supply ramp, so at the slow corner it let go before the loop held and the loop never started. The release now follows rtop, and the injector is fed from vref so that the gain gate is never driven above 0.4 V.

Overshoot and slow settling
   The Miller capacitor from the gain gate to its source charged through the 9.6 MOhm source resistor, and injection from the rail lifted the gain source to 0.78 V. The capacitor now goes to vss at 0.5 pF and the replica current is doubled.

Power-down leakage of the bias chain
   With pd high, the gain and replica stacks leaked from the clamped lines into the grounded source resistor (42 nA at the fast corner), the idac units drew n-well junction current from wells on vdda, and thin-oxide gates on pd and trim tunnelled about 1 nA per um of width. A thick switch opens the source resistor in power-down, vcas parks at vdda behind thick cascodes, and the pd and trim inverters are thick oxide. vi_bias still leaked 2.95 nA at ff and 70 C.

Parking the bias loop low
   Parking the gain gate at vss drew 17 nA, and at vref 4.3 nA, because thin NMOS stacks under it conducted from the clamped lines and the cascode gates tunnelled through their drain overlap. In power-down every inner node of vi_bias now sits at vdda, and thick footers that open in power-down break each path to vss (under the reference resistor, the start-up stack and the vbn feed). vi_bias leaks 0.38 nA at ff and 70 C.

Slow wake with the loop parked high
   With the loop parked at vdda the start-up never fired and the OTA had to slew the gain gate down with its 15 nA tail. A thick PMOS pulls the gain gate down to vref at wake and lets go once current flows on vbp. The gain gate and the compensation capacitor are also clamped on entry to power-down, because charging them by leakage alone took milliseconds.

Leakage figures from short transients
   Floating nodes in power-down charge at a few mV per microsecond, so a current averaged over a short window includes charging current. The power-down benches average after 20 us.

Charge-current spread of 5%
   The first mismatch run (30 fixed-seed samples at code 56) gave 4.9% sigma of the charge current. Split by ratio, xmd against xmr gave 4.7%, xmg against xmgr 3.8%, xmb against the idac units 1.4% and the OTA offset (2.6 mV) 0.65%. xmd and xmr now carry 50 nA each on rhigh legs of 0.16 V, xmg and xmgr each have a 0.2 V leg above a shared 0.06 V, xmb is 120 stacked pairs of the idac unit (240 um2 at 37.5 nA), and the OTA pair and load are 48 um2 a side. The spread is 1.14% with the idac unchanged. The nominal current at code 56 fell by 1.7% (93.6 to 92.0 nA at tt), about 1% of it from the offset of the OTA load.

Shared width draw of an m group
   The kit draws one width for a whole m group. With xmb as one group of 80 units the ratio to the idac spread by 1.45%, and as sixteen instances by 1.14% (100 samples each). xmb is drawn as twelve instances of each half of its pairs.

Second operating point with the OTA load on a leg
   With the OTA load on a leg of its own (13 MOhm), the operating point of some mismatch samples was a state with the tail, the mirror and the gain gate near vdda and 3.5 times the charge current. The tail source xmt is biased from vbp, so more replica current raised the tail current, which lifted the load leg and with it the gain gate. The load returns to the shared source, and the loop and mismatch benches suggest the running state with node sets. The price is a systematic offset of about -4 mV (1% of current) from the unequal drain voltages of xmn1 and xmn2.

Phase margin with the larger OTA load
   The 48 um2 load devices put a mirror pole near 100 kHz, and the margin at slow fell to 55 degrees. xcc is 1 pF, for 67 degrees at slow with the crossover at 21 kHz.

Overshoot at wake
   xmw, a thick PMOS, stops about a threshold above its gate, so at slow the gain gate was left near 0.75 V at wake. The OTA tail then slewed it down over 30 us, with the vbp line 65% above its final current and rtop at 0.65 V. The charge also left through xmsw, which at 1 um wide passed only tens of nanoamperes. A thick NMOS on wake_n (xmwl) now takes the gain gate to vref until wake_gate rises, and xmsw is 10 um wide. After a long power-down at slow the charge current now settles within 1% in 27 us instead of 39 us.

rdy before the line had settled
   The comparison trips with the vbp line at 80% of the current that the gain gate asks for, and while the loop overshoots it trips as soon as the line catches up. On a supply ramp with pd low the latch also powered up set, and rdy rose 4 us before the end of the ramp. A 25 fF capacitor on ready_q starts the latch cleared, and rdy follows the set through a delay of five vbp units charging 50 fF through a thick switch, about 10 us from the set to the inverter threshold at 3 nA. After a power-down the line is then within 1.1% when rdy rises, and after a supply ramp within 1.4% at slow and 5.0% at tt. The idac output lags the line at wake by the fall of its own cascode bias (up to 20 us at slow), so the startup bench judges the line error at rdy on the detector units.

rdy early on a supply ramp at the fast corner
   From the zero-current state on a supply ramp with pd low, the gain gate climbs slowly behind the start-up, the line tracks the rising demand, and at ff rdy rises 1.3 us after the ramp with the line 36% short of its final current. A clear from an RC on vdda (up to 60 us, 1 pF) stayed under the threshold of the thick devices on a 10 us ramp and did not hold the latch. The case needs the supply to come up with pd low, which the sequencer avoids by holding pd high until en, and it is left open.

Timestep too small in the startup run at fast
   With the degenerated chain the startup deck at ff stopped on a timestep too small at 349 us, in the long power-down, with the trouble reported at the held ramp node while the floating bias nodes of the idac drifted by a few mV per microsecond. The deck limits the step to 100 ns and runs through in about the same time.

Power-down current of the degenerated chain
   With the degenerated chain the pd deck read 1.053, 0.949 and 1.060 nA at 27 C and 1.32 V at tt, slow and fast (0.80, 0.78 and 0.89 nA before), over the 1 nA stretch bound at tt and fast (`signoff sim signoff/cedtick.toml pd`). vi_bias alone, powered up into power-down in a scratch deck, drew 0.416 nA at tt and 27 C with the 1e12 node shunt and 0.129 nA without it, against 0.162 and 0.012 nA for the first chain. Without the shunt, 58 pA came from xmcb, which holds vbp at vdda, 28 pA from xmcs on the gain gate, 23 pA from xmcl on vgl and 15 pA from xmcr on rtop. The OTA mirror node floated to 0.70 V, and the bulk terminals of xmn1 and xmn2 (48 um2 each) took 22 pA each. A thick clamp that parks the mirror node at vdda brought vi_bias to 0.369 nA at tt and 0.335 nA at ff (0.346 before), and drawing the 120 pairs of xmb as four instances a half instead of twelve saved another 32 pA of shunt at ff. Together they would leave the fast corner near 1.02 nA, so neither was taken, and the row is listed in signoff/pending.

Operating point of the pd deck at 27 C
   With capacitors of 25 fF on both latch nodes and the 0.35 pF delay capacitor, the operating point of the whole macro in power-down at ff, 27 C and 1.32 V failed gmin and source stepping and stalled at vref, as in the first split by block. Leaving out any one of the three capacitors let it converge. The capacitor from ready_qn to vdda is left out, and the one on ready_q alone still starts the latch cleared on a ramp.

Supply sensitivity of the ready copy
   With the degenerated chain the trim bench at slow gave 0.38% of supply sensitivity (0.064% with the first chain), and the stretch bound of 0.3% was missed. Operating points of vi_bias and idac at code 119 (ss, wcs passives, 27 C) showed the charge current falling by 0.91% from 1.08 to 1.32 V while the replica leg held its voltage within 0.05%. The ready copy (xmyn) shares the replica leg, and its drain followed vdda through the comparison node, so its extra current at high supply came out of the replica. A cascode on the copy like that of the replica (xmyk, gate on the gain gate) brings the change to 0.19%.

Operating point of the wake deck in power-down
   With the degenerated chain and the delay of vbp units, the wake deck at slow (0 C, 1.08 V) failed its operating point in power-down with the macro's nodes at NaN, through gmin and source stepping. Splitting the long rhigh legs into segments of 247 um did not help, and leaving out any one of the 25 fF latch capacitor, the 50 fF delay capacitor or the cascode of the ready copy let it converge, so the failure followed no device. The wake deck now powers the macro up from zero with rst_n low, as the pd deck does, raises en at 40 us and runs to 550 us. At slow it gave ready at 146.4 us and 10 clean periods (signoff sim wake at slow).

Operating point of the core runs with an rhigh delay
   The first rdy delay was an RC of 20 MOhm of rhigh (6176 um long) into 0.35 pF. With it the operating point of the core runs failed gmin and source stepping and stalled at vref in about one run in ten (trim at tt and 0 C, and at ff and 1.08 and 1.32 V among them), and node sets and initial conditions on the loop moved the failures between runs rather than removing them. Short core runs (3 us, the trim conditions at tt and ff) gave 23 to 29 converged runs of 30 with an rhigh delay of 6176 um or 618 um, and 30 of 30 with the rdy circuit replaced by an inverter of pd. The delay is now five vbp units charging 50 fF through a thick switch, which also converged in 30 of 30.

Trim current DAC
----------------

Carries kicked vbp in the step bench
   A step bench that held each code for 1 us and averaged its last 400 ns measured the binary idac at -3.2 LSB on the 63 to 64 carry at tt without mismatch, with five folds. A bit that turns off lets the drains of its units rise to the rail, the bit that turns on pulls its drains down, and both couple into vbp through the gate-drain capacitance of the units. The vbp line recovers over microseconds, so the bench measured the carry before it settled. The trim code is static in use, so monotonicity must be judged on settled currents.

Segmented DAC, first attempt
   Bits 2 to 6 were split into 31 equal segments of 4 units, each with its own thick cascode, a series and parallel decode of thick switches on the trim levels and a dual network that holds idle segments at the rail (371 instances against about 45). Over 30 samples at tt it had no fold and a smallest step of 0.60 LSB, with the current per code within 0.11% of the binary idac. It was not taken, for two reasons. The pd deck read 6.74 nA at ff and 70 C (limit 5 nA), because the simulator's rshunt of 1e12 ohm on each of about 2300 new inner nodes near vdda adds about 4 nA (2.54 nA without rshunt). The step bench also took about 6.5 CPU-minutes a sample, about 190 CPU-minutes for the 30 samples. Shared summing nodes, floating idle segments and bits drawn as series strings each gave negative steps on the way and were replaced as described.

Segmented DAC, second attempt
   trim6 to trim2 now select 31 equal segments of 4 units, and bits 0 and 1 stay binary. Each segment is one sg13_lv_pmos instance of the unit (m=4) with a thick cascode of its own, and its cascode drain reaches iout through narrow thin-oxide switches. A row and column decode of thick gates (four rows from trim6 and trim5, eight columns from trim4 to trim2) drives the switches, and no network resets idle segments. The cell holds 182 instances, against 46 with the binary bits and 371 in the first attempt. The count follows from the spread of the 63 to 64 carry (0.99 LSB of sigma over 16 seeds), which puts a unit at about 8.8 %. A carry between 4-unit segments then has a sigma of sqrt(7) x 8.8 % = 0.23 LSB and one between 8-unit segments sqrt(15) x 8.8 % = 0.34 LSB. The 450 carries of 15 segments over 30 samples would give about 0.7 folds on average, while the 930 carries of 31 segments give about 0.01.

   The figures below come from `signoff sim signoff/cedtick.toml dac_steps --corner tt -j 2` and `... dac_codes --corner tt`. Over the 30 fixed-seed samples there was no fold, and the smallest step was 0.38 LSB (0.66 LSB in the median sample). Without mismatch the smallest step is 0.995 LSB. The current per code is within 0.11 % of the binary idac at tt, 0.13 % at slow and 0.24 % at fast, largest at code 0, in operating points of the dac_steps circuit at single codes with either cell. An AC source on iout in the same circuit reads the output capacitance. The startup bench gives 47.3, 71.3 and 26.3 us of bias settling at tt, slow and fast, against 47.2, 70.8 and 26.3 us in the CI run before. The trim and wake benches were not run with this cell.

   ========================  ===========  ===========
   quantity                  binary bits  segments
   ========================  ===========  ===========
   I(0), tt                  58.92 nA     58.98 nA
   I(127), tt                137.51 nA    137.60 nA
   I(0), fast                87.33 nA     87.54 nA
   iout, code 0              38.5 fF      41.5 fF
   iout, code 56             42.2 fF      47.9 fF
   iout, code 127            48.4 fF      60.3 fF
   ========================  ===========  ===========

Header rail in power-down
   The decode was first to run from the idac's header rail, on the expectation that the rail falls to near vss in power-down. At 70 C and 1.32 V it stays between 1.21 and 1.26 V at every corner, because the off current of the 40 um header (about 0.1 nA at ff) exceeds what the rail's loads draw. Pulling the rail down would cost the header's whole off current (0.14 nA at ff and 70 C) and put 1.32 V across the gate overlaps of every unit on vbp, about 5 pA a unit. The decode gates therefore run from pd_n, which is at vss in power-down, so that the decode lines and the switch gates sit at vss there and the thin-oxide switches see no more than the iout level (about 0.12 V at fast) across their gates.

Node shunts on thick-oxide devices
   The rshunt of 1e12 ohm costs about 1.3 pA on each node near vdda at 1.32 V. Single-device runs show that every sg13_hv device carries four inner nodes that follow its bulk and one that follows its gate, and every sg13_lv device one that follows its gate. A thick PMOS with its well near vdda therefore costs about 5 pA in power-down in the simulator, whatever its terminals do. The first segmented netlist, with the switched cascodes' wells on vdda and 0.5 um switches, read 0.50 nA for idac at fast in the pd_blocks bench, 0.26 nA more than the binary bits. Node shunts gave 0.17 nA of the increase and the cascode drain junctions, which sit near iout in power-down, most of the rest. The switched cascodes now have their wells on the rail, where both are bounded by the header's off current, and idac reads 0.30 nA. The units keep their wells on vdda.

   The pd_blocks bench at 70 C and 1.32 V (`signoff sim signoff/cedtick.toml pd_blocks --corner fast --schematic`, and tt and slow) gives, before and after, in nA:

   ======  ===============  ===============  ===============
   corner  idac             vi_bias          all blocks
   ======  ===============  ===============  ===============
   fast    0.240 to 0.296   0.473 to 0.534   2.593 to 2.710
   tt      0.162 to 0.254   0.311 to 0.366   1.242 to 1.389
   slow    0.148 to 0.243   0.266 to 0.312   0.879 to 1.022
   ======  ===============  ===============  ===============

   vi_bias pays for the 26 further unit instances on vbp, whose gate nodes it holds at vdda, and for the lower rail. The pd deck gives 2.71 nA for the macro at fast and 70 C (2.59 nA before), and 1.47, 1.00 and 0.85 nA at 27 C at fast, tt and slow (1.35, 0.90 and 0.75 nA before). The timing core ran as its schematic in these power-down runs.

Segment switches
   Switches of w=0.5u l=2u, two on most segments, gave iout 49.0, 63.1 and 89.4 fF at codes 0, 56 and 127, and switches of w=0.15u l=0.5u let the 31 idle segments leak 2.2 nA into iout at code 0 at fast (2.5 %). The segment switches are w=0.15u l=4u.

One operating point a code
   After any change of the trim pins, even of one unit, ngspice left the neighbouring code's solution and fell back to gmin stepping, in a dc sweep as in a loop of op commands, and with nodesets on every node. Each code then cost about 1.3 s (730 Newton iterations), so 128 codes in 30 samples would take about 85 CPU-minutes. Newton held on only with pin steps under 1 mV near the logic thresholds, hundreds of points a code, and a transient held at each code cost about 1.7 s a code. dac_steps therefore takes two operating points a sample, at codes 0 and 127, reads the current of every unit instance in both, and sums the current of each code from them (2.1 CPU-minutes for the 30 samples). The sum closes on the output measured at code 127 within 0.06 to 0.10 LSB. dac_codes runs the 128 codes one operating point each without mismatch (about 3 CPU-minutes). It checks the decode and the sum, which stays within 0.085 LSB of the code-by-code currents. The difference is the header drop that every unit shares, which grows with the code.

Crossing detector
-----------------

Crowbar from a strong keeper
   A keeper on the second inverter fought the slow fall of the starved node and took about 400 fC per crossing. The crossing is now made regenerative by feeding current into the first-stage output instead.

Crowbar in the second inverter
   The slow starved node drove a plain inverter and drew 36 nA at tt and 76 nA at fast. The second inverter is starved on its pull-up and the output NAND has weak pull-ups.

Offset from a leaking mirror load
   A long thin NMOS mirror load lost its diode voltage to leakage at the fast corner and gave 40 mV of offset. Each side is four short devices in series.

Supply sensitivity from drain-induced barrier lowering
   The pull-down of the starved inverter saw its drain near vdda when it tripped, so the delay moved 34 ns over the supply range. A cascode on the tail node brought this to 10 ns.

Kick-back into vref
   With the pair bulks on the tail, each reset kicked vref by 14 mV and stalled the simulator. The bulks are on the switched rail, and the kick is 1.3 mV.

Power-down paths
   The preset of the starved node leaked back through the starving source into the switched rail (8 nA), and the pull-down stack leaked 0.65 nA. The starving source sits on vdda and a third device gated by pd_n is in the stack, for 0.74 nA a detector at ff and 70 C.

Early trip at the fast corner
   A short regenerative device leaked into the first-stage output and made the fast corner trip early, so the delay moved the wrong way with slope. It is 0.5 um long.

Gate tunnelling in power-down
   The macro drew 1.33 nA in power-down at ff, 27 C and 1.32 V, over the 1 nA stretch bound, and 0.72 nA of it was in the timing core (`signoff sim signoff/cedtick.toml pd --corner fast` and `... pd_blocks --corner fast --at temp=27`). The terminal currents of every device, saved from a copy of the pd_blocks deck on the schematic, put most of it in the detectors, where thin gates sat across the whole supply. The figures below are for one detector.

   ==========================  ===========================================  =======
   devices                     state and mechanism                          current
   ==========================  ===========================================  =======
   xmp6, xmp7                  thin pull-ups, gates on a and run at vss,    61 pA
                               channel at vdda, gate tunnelling             each
   xmpx, xmpw                  thin, gates on run and n1 at vss, x2 and p1  32 pA
                               at vdda, gate tunnelling                     each
   xmnc, xmnw, xmns            thin stack under x2, subthreshold            54 pA
   xmn6, xmn7                  thin stack under out_n, subthreshold         12 pA
   xmn3, xmn4                  thin gates on hold and x2 at vdda, gate      6 pA
                               tunnelling                                   each
   ==========================  ===========================================  =======

   xmpx, xmpw, xmns, xmp6, xmp7, xmn6, xmn7 and xmn3 are now thick oxide (xmn6 because it shares its diffusion with xmn7). In the layout the thick pull-ups stand 0.95 um clear of the thin starving source, because the pmosHV PCell draws its oxide and well 0.62 um beyond the diffusion, and xmns is drawn as a device of its own left of the NAND with s3 bridged under the middle row. The timing core then draws 0.27 nA at ff and 27 C and 0.40 nA at 70 C, and the macro 0.89 nA and 1.36 nA. The crossing delay at the code-64 slope moved from 0.883 to 0.885 us at tt (xdet_delay, schematic), and the drawn core alone runs 0.27 % slower at each corner (32.11 against 32.20 kHz at tt, `signoff run signoff/cedtick_timing.toml`), mostly from 0.4 fF more wiring on n1. Over 30 mismatch samples at tt the duty cycle of the core stays within 49.19 to 50.89 % (`signoff sim signoff/cedtick.toml osc --corner tt`), and the two glitch decks of the wake bench, run alone on the extraction at codes 62, 124 and 10, give ready 124.4, 144.9 and 109.2 us after the last rising en at tt, slow and fast with the first ramp on c1. The trim and wake benches were not rerun for this change. Note that each detector tail still tunnels 36 pA from the vbp line, which vi_bias parks at vdda while the tail sits at 0.19 V. That current is counted in vi_bias.

Wake sequencer
--------------

ready unknown in the RTL run
   The testbench declared rst_n with an initial value of 0, so no falling edge ever reached the asynchronous reset and ready stayed unknown. The testbench now drives rst_n from x to 0 at time zero.

False unknowns at gate level
   Icarus 13 reported ``$isunknown`` true on a concatenation of gate-level outputs whose bits were all known. The check uses the reduction ``^{pd, ready, clk_out} === 1'bx`` instead.

Zero-width pulse at time zero
   clk_out moving from x to 0 at time zero was measured as a pulse of 0 ns. The pulse-width check starts at the first real rise.

pd restart missed by the first testbench
   With ready left out of the pd hold, en falling between the fourth rise and the fourth fall of osc gave a pd pulse that restarted the core without cutting a clk_out pulse, and the first testbench passed. A sequence that disables before the first clk_out, and a count of pd rises, now catch it.

Unconnected Q_N
   dfflibmap chose sg13g2_dfrbp_1, whose Q_N output stays open, and the SPICE converter refuses an open pin. The synthesis script keeps dfrbp and scan flops out, so sg13g2_dfrbpq_1 is used.

Deprecated read_slang option
   ``read_slang --extern-modules`` is deprecated and has no effect. It was dropped, and ``read_liberty -lib`` supplies the clock gate as a black box.

Two threads in a scratch ngspice run
   A scratch run used two threads until ``set num_threads=1`` was placed in its start-up file. Every run of the project sets it.

Degenerated V-to-I chain, first attempt
   To bring the charge-current spread from about 6% sigma to 1.5%, the resistor mirror was degenerated by rhigh legs in the ratio of its currents (3.2 and 16 MOhm), the gain and replica devices got legs of their own above a shared 4.8 MOhm resistor, the mirror and gain devices grew to 24 and 64 um2, and the vbp units became stacked pairs. A trial run of the startup and loop benches at three corners gave 56 degrees of phase margin at slow (row at least 60) and a bias settling time of 134.5 us at slow (row at most 100), so the change was not taken. The legs hold about 1 pF that floats to vdda in power-down and must be emptied at wake, and the degeneration moves the loop's second pole down. The rdy comparison and the segmented DAC were built on the same attempt and are not taken either.

Operating point of the core runs
   With the stretch and the ready latch in the core, the operating point of a core run often fails gmin and source stepping and falls back on a transient operating point, which stalled at vref at 1.32 V. The core runs solve the operating point at 1.2 V, set the stretch latch released and the oscillator latch parked by initial conditions, and move the supply to its value over the first 2 us.

Core runs cut short at slow
   On the extracted core at the slow corner the first ramp after the operating point took a whole period (the first rise of osc at 46.9 us at code 40, where the period is 48.1 us), so a 190 us run held three rises where the fit needs four, and the trim and wake benches stopped. The core runs last 200 us at code 56 and above, scaled up by (95 + 56)/(95 + code) below it.

CI over 30 minutes with the segmented idac
   With the 31 segments of idac the core runs took about 55% more CPU time (trim at fast 2535 CPU-s against 1439 with the binary idac, wake at tt 2155 against 1308), and a CI run on a fresh clone took 2700 s. The core, osc and wake decks limited the step to 20 or 50 ns through the print step of .tran. A core run at tt and code 58 gave 32.7846 kHz with a 20 ns limit in 270 CPU-s, 32.7854 kHz with 50 ns in 222 s, 32.7871 kHz with 100 ns in 192 s and 32.7897 kHz with 200 ns in 141 s, with the duty unchanged at 49.97%. The decks now take their step from the truncation error with a 200 ns ceiling, an error of 0.016% in frequency.

CI still over 30 minutes after the step ceiling
   With the 200 ns ceiling a CI run on a fresh clone took 2595 s against 2700 s. The run was bound by CPU time rather than by its longest chain: the trim and wake benches alone took 4669 and 6717 CPU-s over the three corners. Every core run lasted a fixed time sized for four rises at the longest period of the slow corner (224 us at code 40, 296 us at code 7 at the fast corner), the osc deck ran 85 us where its second rise comes near 59 us, and the wake bench repeated the check run that the trim bench makes at each corner. The core and osc decks now end at the rise they need, through .option autostop on a .meas of that rise, with the old stop as the bound; the core runs measure the two whole periods from the first rise of osc, since in the trim runs at tt the first whole period matched the next two within 14 ppm. In the trim runs at the crossings of doc/crossed_corners.rst the two measured periods differed by at most 121 ppm (ff devices, wcs passives, 1.32 V), where the bias still settles from the supply step, which is 0.012% of frequency. ngspice in batch mode runs a deck that has .meas lines a second time after its control block, so those control blocks end with quit. The wake bench takes its code from the fit alone, since the wake measures the frequency at that code itself, and the trim bench makes its supply and temperature runs beside the check, again only if the check moves the code. On an idle machine the trim bench at tt then took 562 CPU-s against 1341 in the CI run, with the same code and figures within 0.001 percentage points (signoff sim trim --corner tt), and an osc sample 54 CPU-s. The wake bench at tt took 1472 CPU-s, most of it in its 550 us deck of the whole macro, whose step stays near 27 ns between edges. The sign-off of the drawn core now runs beside the macro's in CI. The next CI run on a fresh clone took 1685 s, with the same trim codes, the frequency, supply and drift figures within 0.001 percentage points of the run before and the wake, duty and power-down figures unchanged; the wake benches, about 25 minutes of wall time from their start, were its longest chain.

CI over 30 minutes with the model, the flow and the noise bench
   The first CI run with the model bench and its fault, the flow, the noise bench and the datasheet took 1837 s on a fresh clone. It ended SIGNOFF PASS, but the run was bound by CPU time and by the wake benches, which signoff started only once the six pd runs of 1 ms had freed their slots (138 to 163 s in) and which then ran 1526 to 1564 s. Each core run at 1.2 V and each osc sample also spent its first 28 us on a c2 ramp and a c1 ramp before the first rise, because the latch came out of the operating point with c2 charging. The pd deck now takes steps of up to 10 us, since nothing switches after the power-up, and its currents moved by at most 0.2% at tt (29 s a run on an idle machine). The core runs at 1.2 V set the latch nodes q0 and qi and start c1 100 mV below vref, so the first rise comes within 5 us. The trim bench at tt then took 587 CPU-s against 669, with the same code, the frequency error at 0.0663% against 0.066% and the drift at 10.7522% against 10.75%. The supply runs of the trim bench keep their start, because their first rise would then follow the supply step within 3 us.

Latch names in the osc deck
   The osc deck took the same start as the core runs, with the latch nodes named as in the flat extraction (xlatch_q0), and the CI runs passed because they simulate the extracted core. On the schematic (signoff sim with --schematic) ngspice stopped on an .ic syntax error, since a plain deck cannot choose between the two names and a name that does not exist under a subcircuit is an error. The osc deck keeps its earlier start, which costs about a tenth of its run time (52 s against 58 s a sample at tt), and only the command benches, which read the netlist, set the latch nodes.

Clock limit on a loaded machine
   Each ngspice run of the command benches had a time-out of its own (15 minutes). With every bench of a sign-off running at once on 8 cores, and other runs beside it, a 224 us core run at the fast corner passed it and the trim and wake benches stopped at fast. The runs now have no clock limit of their own, and the bench time-out that signoff applies (45 minutes) stays as the outer bound.

Duty-cycle run short of its third rise
   The osc deck measured from the second rise of osc to the third in 95 us. On the extracted core at code 56 the mismatch samples ran from 31.5 to 36.8 kHz, and in 9 of 30 samples the third rise fell after 95 us, so the duty_cycle row had no value (CI trial and signoff sim osc at tt). The first period from the operating point is a full period: the duty from the first rise to the second agreed with the second to third within 0.003 % in four samples. The deck now measures from the first rise to the second and lasts 85 us, which holds a period up to 42 us.

Drawn timing core
-----------------

Vias too close to the gate contact
   On devices 0.3 um and 0.15 um wide the source and drain vias sat 0.15 um from the active edge, which left their metal2 0.19 um from the gate via (M2.b). The vias now sit 0.1 um from the far edge.

Contact pads grown toward the gate
   A sign slip extended the source and drain metal1 pads toward the gate bar and gave 84 M1.b errors. The pads now grow away from the gate.

Metal1 area of short strips
   The short source and drain strips were under the M1.d minimum area. The pads are 0.21 um by 0.45 um and reach past the active area.

Buried layer under wide wells
   The kit's deck generates nBuLay under any n-well over 3 um across, which with the ntap1's own nBuLay gave NBL.a errors. Every well is kept under 3 um, so wide PMOS devices are drawn as fingers (the detector tail as 2 um fingers, the header as 1 um fingers).

Taps beside thick-oxide devices
   Taps within 0.27 um of a neighbour's ThickGateOx gave TGO.b errors in the detector supply row and in the latch. The gaps were widened.

Spacing beside wide supply tracks
   Tracks next to the 0.6 um supply tracks need 0.24 um (M3.e). The channel pitch allows for a wide neighbour.

Off-grid track ends
   Computed track ends fell off the 5 nm grid. Every shape is snapped to 5 nm.

Open ports
   Metal4 columns that ended on a metal3 bus had no via3, so every port was open in LVS. The end vias are drawn explicitly.

Unequal c1 and c2 loads
   The metal4 lines that collect c1 and c2 under the array sat differently against the plates, for 88.4 fF against 93.3 fF. c1 and c2 swap sides row by row, and the extracted loads are 94.68 fF on each.

Coupling from rdy_n onto c2
   The steer rdy_n column crossed the c2 tracks and added 1.0 fF of coupling, against 0.08 fF on c1. It was moved onto the axis.

Slow detector on the first drawing
   The first drawing routed the detector on long metal4 columns, which put 13 to 15 fF of wiring on n1, x2, a and d1 against the 2 fF estimated. The starved inverter runs at about 26 nA, so the extracted core ran 6% slower than the schematic and the typical code moved up by 12 codes, leaving the slow corner short of range. The detector is redrawn in three rows, one column a stage, with metal1 stubs and short metal2 runs, and the four nodes carry 3.1 to 4.7 fF. The drawn core is then 1.5% slower than the schematic at the same current.

Metal1 notches and small areas in the redrawn detector
   Via pads on stubs ended 0.175 um from a pad of the same net (M1.b) in three places, and two strips were under 0.09 um2 (M1.d). Tracks were moved by 0.1 um and the strips lengthened.

Power-down figures by block
   A second copy of the core's blocks in the pd deck, each on a supply of its own, made the operating point fail at 27 C and 1.32 V at tt and slow. The copy runs in a deck of its own (pd_blocks), and its blocks add to within 0.3% of the whole macro's figure at each corner.

Operating point of the pd deck
   The pd deck held rst_n high from the start, and at slow, 27 C and 1.32 V its operating point failed. With the latch of pd_stretch set by an initial condition, the sequencer came out of the operating point in run with pd low and the deck read 150 nA. With rst_n low for the first microsecond the deck converged, until a trial vi_bias with a ready latch made it fail at slow and tt again, where node sets moved the failure from one corner to another. Where an operating point in power-down converged, it also found another state of the floating nodes: at slow the macro gave 1.58 nA and its blocks on supplies of their own 0.87 nA, with the parked idac and detector nodes up to 35 mV apart. Both decks now power up from zero (supplies, vref and trim pins ramp over 10 us, rst_n low until 20 us) and average from 900 us to 1 ms, when the floating nodes have charged. At ff and 70 C this gives 2.53 nA where the operating point gave 3.22 nA, and the current still falls by a few % between 600 us and 1 ms at ff and 27 C.

Power-down stretch
------------------

No range for the timer ramp
   Thick-oxide inverters trip between 0.45 and 0.77 V over the corners and supplies, so a timer armed at the trip of its low detector had almost no ramp left. The low detector now rises late through a weak pull-up, the clear runs the timer node down to tens of mV before arming, and the stretch no longer depends on the width of pd.

Forward-biased load in the stretch bench
   A load PMOS in the first stretch bench had its bulk on vss and drew milliamperes. Its bulk is on its own supply, and the loads sit on a supply apart from the block under test.

Stuck operating point of the core
   With the stretch latch in the core, the operating point of every core run failed at 1.32 V (gmin and source stepping both failed, then timestep too small at vref). The core benches set the stretch latch released with an initial condition, as they already set the oscillator latch.

Glitch decks and tolerances
   Raising chgtol, abstol, reltol or trtol to speed up the glitch decks gave timestep too small at vref when the wake kicks it. The decks keep the project's tolerances and only allow a larger maximum step (200 ns).

Initial state of the latch
   An initial condition on q and qb sets only the latch's buffer outputs, and the glitch decks then started with osc high. They set the latch nodes q0 and qi, under their schematic or extracted names.

Real-number model
-----------------

Ramp runs that began with a reset
   The first ramp runs of the model bench set only q and qb, the latch came out of the operating point the other way, and c1 was cleared at once, so each run held a whole ramp from vss. The runs now set q0 and qi as the glitch decks do, and start c1 at 0.05 V at code 64, where the slope gives C, and at 0.25 V at codes 0 and 127, so that each ends a few ns after the first rise of osc.

Start-up file read half written
   make model runs its block runs four at a time in one folder, and one ramp run stopped with "Unknown model type pspnqs103va" because it read .spiceinit while another run rewrote it. The file is written under a name of its own and renamed into place.
