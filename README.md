# Cedtick

Cedtick is a 32.768 kHz relaxation-oscillator hard macro on IHP SG13G2, made as the sleep clock of a wearable ECG patch SoC. It runs on about 0.3 uW, powers down to a few nanoamperes and wakes with a defined first edge. One trimmed current, a copy of Vref/R through an rhigh resistor, is steered alternately into two equal cap_cmim capacitors. Each capacitor has its own crossing detector referred to the same Vref, and an SR latch toggles the steering and resets the idle capacitor, so the period is

    T = 2 (Vref C / I + t_xing + t_logic + t_reset) = 2 (R C / k + t_d)

and Vref cancels. The core follows the time-domain configurable analog block of *Design of Field-Programmable Mixed-Signal IC with Time-Domain Configurable Analog Block* (Seoul National University, sections 2.2 and 2.3.1), set up as a fixed relaxation oscillator. A wake sequencer in SystemVerilog, synthesised to sg13g2 standard cells, powers the core up, counts four cycles and then gates the clock out glitch-free.

```
 vdda ──┬─────────────┬──────────────────────────────────────────────────────┐
        │             │                              cedtick_timing (drawn)  │
 vref ──┼─► vi_bias ─ vbp, rdy ─► idac ─ iout ─► steer ─┬─ c1 ─► xdet ─ set_n ─┐
(rvref) │   (OTA, rhigh,          trim[6:0]             │                    srlatch ─ q, qb ─► steer
        │    start-up)                                  └─ c2 ─► xdet ─ clr_n ─┘   │
        │                                      capbank (C1, C2)                  osc
        │   pd_stretch ─ pds (to every analog block)                              │
 vddd ──┴─► cedtick_seq (sg13g2 cells) ◄── osc ────────────────────────────────────┘
 en, rst_n ──►    ──► pd (to pd_stretch), ready, clk_out
```

## Results

The rows, their limits and the corners at which each is judged are in signoff/cedtick.limits.toml (the specification's) and in signoff/cedtick.toml and signoff/cedtick_timing.toml (the project's own). A CI run prints every figure with its corner and whether it came from the schematic or the extracted layout, and leaves them in build/signoff/*/spec/values.csv; `python3 tools/results_table.py build/signoff/cedtick/spec/values.csv build/signoff/cedtick_timing/spec/values.csv` turns them into a table. The last run of the drawn core alone (`signoff run signoff/cedtick_timing.toml`, 2026-12-20) ended SIGNOFF PASS with the duty cycle of the extracted core at 49.95 to 49.97 % over the three corners.

The table below is from a run of `.ci/run` on a fresh clone of commit 'osc deck keeps its earlier start, since the flat latch names stopped it on the schematic; wake and datasheet reuse the latch name and limit helpers' (2026-12-21, 02:32 to 03:01 UTC, 1741 s of wall time on 8 cores with nothing else running), made by tools/results_table.py from its values.csv files. It ended SIGNOFF PASS for both cedtick and cedtick_timing, with the three faults of cedtick and the one of cedtick_timing caught. A later run of `.ci/run` on a fresh clone of commit 'Documents: rst_n low through the supply ramp, trim reach at the temperature ends, power-down window' (2026-12-21, 12:25 to 12:54 UTC, 1764 s on 8 cores with nothing else running), which changed documents, the datasheet generator and its test, and one comment of the pd deck, also ended SIGNOFF PASS for both with the same table, and doc/datasheet.md and its plots were built by `make datasheet` in that run. Two earlier CI runs of this revision, with the osc deck started 100 mV below vref (00:59 UTC, 1545 s, and 01:26 UTC, 1586 s), gave the same table. In the last column, schematic means that at least one block of the bench ran from its netlist; the timing core is the extraction in every bench that includes it (trim, wake, osc, pd, pd_blocks, model), and the leaf blocks vi_bias, idac and pd_stretch have no layout. model_agreement compares the real-number model with core runs of that kind, and configured marks the benches that bring their own netlist (loop, logic, flow).

| row | limit | unit | tt | slow | fast | from |
|---|---|---|---|---|---|---|
| freq_trimmed | at least -1, at most 1 | % | 0.0663 | -0.0863 | 0.0109 | schematic |
| supply_sensitivity | at most 1 | % | 0.0244 | 0.0363 | 0.0177 | schematic |
| supply_sensitivity_stretch (stretch) | at most 0.3 | % | 0.0244 | 0.0363 | 0.0177 | schematic |
| temp_drift | at most 15 | % | 10.75 | 10.42 | 12 | schematic |
| run_power | at most 0.6 | uW | 0.3641 | not run | not run | schematic |
| pd_current | at most 5 | nA | 1.278 | 1.34 | 1.672 | schematic |
| pd_current_stretch (stretch) | at most 1 | nA | 1.151 | 1.042 | 1.175 | schematic |
| sequencer_leakage (stretch) | none | nA | 14.66 | 1.964 | 89.13 | schematic |
| wake_ready | at most 200 | us | 142.4 | 147.2 | 114 | schematic |
| wake_settle | at most 1 | % | 0.0009381 | 0.0002387 | 0.0007659 | schematic |
| function_typical | at least -1, at most 1 | % | 0.06535 | not run | not run | schematic |
| function_corners | at least 8 | periods | 11 | 10 | 13 | schematic |
| duty_cycle | at least 45, at most 55 | % | 49.22 to 50.92 (30 samples) | not run | not run | schematic |
| bias_loop_pm | at least 60 | deg | 70.63 | 67.65 | 71.47 | configured |
| bias_startup | at most 100 | us | 34.23 | 65.49 | 27.91 | schematic |
| model_agreement | at least -2, at most 2 | % | -0.1583 | not run | not run | schematic |
| logic_bench | at most 0 | failures | 0 | not run | not run | configured |
| logic_reset | at most 0 | outputs | 0 | not run | not run | configured |
| logic_route | at most 0 | violations | 0 | not run | not run | configured |
| logic_setup_slack | at least 0 | ns | 1.525e+04 | not run | not run | configured |
| logic_hold_slack | at least 0 | ns | 0.1699 | not run | not run | configured |
| pd_stretch (project) | at least 2 | us | 4.307 | 6.736 | 2.902 | schematic |
| glitch_ready (project) | at most 200 | us | 140 | 147.3 | 113.1 | schematic |
| pd_blocks (stretch) (project) | at most 3 | nA | 1.285 | 1.345 | 1.675 | schematic |
| current_spread (project) | at most 0.015 |  | 0.009497 (sigma/mean of 30 samples) | not run | not run | schematic |
| dac_monotonic (project) | at most 0 | steps | 0 to 0 (30 samples) | not run | not run | schematic |
| dac_closure (project) | at least -0.5, at most 0.5 | LSB | -0.09769 to -0.08591 (30 samples) | not run | not run | schematic |
| dac_decode (project) | at most 0 | steps | 0 | not run | not run | schematic |
| dac_sum (project) | at most 0.25 | LSB | 0.09403 | not run | not run | schematic |
| period_jitter (stretch) (project) | at most 100 | ns | 44.14 | not run | not run | schematic |
| timing_duty (project) | at least 45, at most 55 | % | 49.96 | 49.97 | 49.95 | layout |

The trim bench fitted codes 58, 118 and 7 at tt, slow and fast, whose ranges run from 20.79 to 46.44 kHz, 15.18 to 33.99 kHz and 30.55 to 68.01 kHz over codes 0 to 127. The code range serves the trim at 27 C. At the fast corner at 70 C and at the slow corner at 0 C it does not reach 32.768 kHz, so a retrim there leaves the clock outside 1% of it. At the crossed corners of passives against transistors the codes are 8 (ss devices, bcs passives) and 116 (ff devices, wcs passives), see doc/crossed_corners.rst. The model bench fitted code 58 at tt from its own core runs at codes 0, 64 and 127, and its model ran 0.16% fast at code 0, 0.07% at code 58, 0.11% at code 64 and within 0.001% at code 127 (20.86, 32.81, 34.04 and 46.51 kHz against 20.83, 32.79, 34.00 and 46.51 kHz). The flow routed cedtick_seq with no violation, with worst hold slacks of 0.418 ns at slow and 0.170 ns at fast and setup slacks near 15.25 us. In the same CI run `make wake CORNER=ss TEMP=0` fitted code 109 and gave ready 146.82 us after enable with 10 clean periods, and `make sim CORNER=tt TEMP=27 VDD=1.2 CODE=80` gave 38.80 kHz.

Time of the same CI run, by bench (CPU-s as the command benches print it and as ngspice reports its analysis time; where a deck reports none, the wall time of each run under the load of the whole run, summed, which bounds its CPU time from above):

| bench | runs | time, s |
|---|---|---|
| trim | 3 corners | 570, 585 and 554 CPU at tt, slow and fast |
| wake | 3 corners | 1596, 1657 and 1585 CPU |
| osc | 30 samples | 3340 CPU |
| pd | 6 (3 corners at 27 and 70 C) | 579 CPU |
| startup | 3 | 523 CPU |
| model | 1 (tt) | 287 CPU, and 248 CPU for its planted fault |
| pd_blocks | 3 | 125 CPU |
| current_mismatch | 30 samples | 370 wall |
| dac_steps | 30 samples | 218 wall |
| dac_codes | 1 | 278 wall |
| flow | 1 | 74 CPU (92 wall) |
| noise | 1 | 50 CPU |
| stretch, loop, logic | 3, 3, 1 | 31, 7 and 1 wall |
| timing (cedtick_timing) | 3 | 296 CPU |
| make wake CORNER=ss TEMP=0 | fit and wake | 1012 CPU |
| make sim | 1 | 77 CPU |

The wake benches are the longest chain of the run, 25 minutes from their start 101 s in. The earlier CI run with the model, the flow and the noise bench took 1837 s (doc/design_notes.rst).

## Pins

| pin | direction | function |
|---|---|---|
| vdda | supply | analog supply, 1.08 to 1.32 V |
| vddd | supply | sequencer supply, same range, kept apart so that its leakage is measured on its own |
| vss | supply | ground |
| vref | input | 0.4 V reference from the SoC (source resistance up to 100 kOhm). It drives MOS gates only. Counted positive into the pin, its current is -0.020 to 0.0025 nA in run and 0.004 to 0.006 nA in power-down over the three corners. At wake the gain gate of vi_bias and its compensation capacitor empty into it, 1.30 pC with a 115 mV peak through 100 kOhm at tt, 0.71 pC and 25 mV at slow, 1.39 pC and 271 mV at fast (wake and pd benches of the CI run above; listed as vref_kick in signoff/pending). |
| rst_n | input | asynchronous reset of the sequencer, low active. Hold low until vdda and vddd are both within 1.08 to 1.32 V. |
| en | input | enable; the macro runs while en and rst_n are high |
| trim[6:0] | input | frequency trim, I = (95 + code) I_u with I_u = Vref/(80 R), trimmed per part |
| ready | output | high from the fourth oscillator rise after enable until disable |
| clk_out | output | gated 32.768 kHz clock, the first pulse is the fifth oscillator period |

## Operation

With en low the sequencer holds pd high. pd_stretch passes pd on to the core at once as pds, which opens the sg13_hv_pmos headers of the bias, the idac and the detectors, discharges both capacitors, clamps the bias lines to the rails and parks the latch with q low, so C1 always charges first. When en and rst_n are both high, pd falls (on the level, since no clock runs in power-down), and pds follows at least 2 us later, so that any pd pulse either leaves the core running or gives it a whole power-down. The bias loop then settles in tens of microseconds. vi_bias raises rdy once the vbp line carries about 80% of the current that the loop asks for, through a latch that pds clears and a delay of five vbp units charging 50 fF. After a power-down the line is then within about 1% of its final current. Until rdy the capacitors stay clamped, both detector outputs stay high and the latch stays parked, so the first C1 ramp starts at rdy. The first C1 ramp ends with the first rise of osc, and ready rises at the fourth rise. clk_out follows osc through a latch-based clock gate (sg13g2_lgcp_1) that opens while osc is low. On disable the sequencer waits for osc low with the gate closed before it raises pd. A low rst_n clears ready at once but raises pd only once clk_out is low. The sequencer has no power-on reset of its own. With rst_n high while the supplies ramp, it starts in an unknown state and pd can fall before vdda reaches 1.08 V, so the core starts below its supply range and ready can rise onto periods more than 1% from steady state.

## Blocks

| block | file | contents |
|---|---|---|
| vi_bias | cells/vi_bias.spice | PMOS-input OTA holding an 8 MOhm rhigh at Vref, NMOS gain device, replica line vbp, start-up, power-down clamps, and the rdy comparison and latch |
| idac | cells/idac.spice | 95 fixed units, bits 0 and 1 and 31 equal segments of 4 units on vbp, each cascoded and switched onto iout; trim6 to trim2 select the segments through a row and column decode of thick gates on pd_n |
| steer | cells/steer.spice | PMOS steering switches and thick-oxide reset switches, capacitors held clear in power-down and until rdy |
| capbank | cells/capbank.spice | 2 x 8 unit cap_cmim of 16.55 um in a common-centroid array, 3.31 pF a side |
| xdet | cells/xdet.spice | PMOS pair against vref, starved inverter tripping below 0.5 V, regenerative stage, output held high in power-down and until rdy by thick-oxide devices |
| srlatch | cells/srlatch.spice | thick-oxide NAND latch, parked in power-down and until rdy, buffers for q, qb and osc |
| cedtick_timing | cells/cedtick_timing.spice, layout/cedtick_timing.py | steer, capbank, both xdet and srlatch, the drawn core |
| pd_stretch | cells/pd_stretch.spice | thick-oxide latch and rhigh-cap_cmim timer that hold the core in power-down for at least 2 us after pd falls |
| cedtick_core | cells/cedtick_core.spice | vi_bias, idac, cedtick_timing and pd_stretch |
| cedtick_seq | rtl/cedtick_seq.sv | wake sequencer, synthesised by flow/synth.tcl |
| cedtick | cells/cedtick.spice | core and sequencer |

The drawn core (doc/cedtick_timing.png, written by `make layout` with layout/picture.py) places the capacitor array in the middle, 4 x 4 units with C1 and C2 in ABBA and BAAB rows inside a ring of dummy units on vss. The two detectors are mirror images on either side of the array, each input pair split into four fingers in ABBA order. steer and srlatch sit on the axis below the array, so c1 and c2, set_n and clr_n, and q and qb run equal lengths, and vref reaches both detectors between vss shields. Every port is labelled on metal4 at the lower edge.

![drawn timing core](doc/cedtick_timing.png)

## Real-number model

model/cedtick_osc.sv is a SystemVerilog model of the core with real-valued parameters. Each half period is

    T/2 = Vref C / I(code) + t_d(S),   S = I(code) / C

where I(code) is the idac current of the code, C the capacitance that one ramp sees with steer and both detectors attached, and t_d the delay from the crossing of Vref to the osc edge, interpolated linearly in the ramp slope S between the slopes of codes 0, 64 and 127. osc stays low while pd is high or unknown, and after pd falls the first rise comes after the wake time (stretch and bias settling) and one C1 ramp. The parameters are read at time zero from a text file (+cedtick_parameters=FILE, or the module parameter PARAMETERS), and a file with a missing, repeated or non-positive entry stops the simulation.

| parameter | meaning | source |
|---|---|---|
| current CODE | charge current of each code, A | operating points of vi_bias and idac at codes 0 and 127 with iout held at 0.2 V through a steering switch, summed per code from the unit currents |
| capacitance | C of one ramp, F | slope of the code-64 ramp on c1 between 0.1 and 0.3 V, against that code's current |
| delay I SLOPE DELAY | t_d at the slopes of codes 0, 64 and 127, s | the same ramp runs, vref crossing to osc rise |
| vref | V | the vref pin in the ramp runs |
| wake | pd fall to the start of the first C1 ramp, s | a wake run with pd_stretch |

The model bench makes these runs at the corner with the extracted timing core and compares the model with core runs. Since the model takes C from one ramp and the delay after the crossing, a ramp that does not start from vss or two capacitors of unequal size move the transistor period and not the model, and the planted fault capacitor_unit_on_c2 relies on this. `make model SWEEP=codes` makes the same block runs on the schematic of every block and sweeps the 128 codes. model/cedtick_osc_tt.txt, which the sequencer testbench reads, is a copy of the parameter file that `make model CORNER=tt` wrote (build/model/tt/cedtick_osc_tt.txt), and its first line says so. Note that it comes from the schematic, whose C is 3.33 pF against 3.41 pF with the drawn wiring, so at code 58 it runs at about 34.0 kHz where the extracted core runs at 32.8 kHz.

## Use

Two commands set up a fresh machine and run the project. The first runs the tests, the second the main job, the whole sign-off of both configurations:

    make test
    make signoff

Both install the Python packages of requirements.txt first (numpy, scipy, pytest, matplotlib and klayout, all served from PyPI) and build the sequencer netlist from source, and `make signoff` draws the timing core. The project needs ngspice 45, Yosys with read_slang, Icarus Verilog, Magic and Netgen (which signoff runs for LVS and extraction), KLayout's Python module, OpenROAD and the OpenROAD flow scripts under $FLOW_HOME (for the flow bench), the IHP SG13G2 PDK under $PDK_ROOT, and signoff, the sign-off command of this workplace. The last line that signoff prints is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, and that the macro is not signed off.

Other targets:

| target | what it does |
|---|---|
| make sim CORNER=tt TEMP=27 VDD=1.2 CODE=80 | one transistor-level transient of the core (schematic of every block), prints frequency, duty cycle and supply current |
| make wake CORNER=ss TEMP=0 | fits the corner's code at 27 C and 1.2 V, then wakes the whole macro from power-down (schematic of every block) and prints the time to ready and the periods that follow |
| make layout | draws cedtick_timing into build/layout/cedtick_timing.gds and renders doc/cedtick_timing.png |
| make crossed | runs each block's shortest bench at the crossed corners of bench/crossed.toml and writes doc/crossed_corners.rst (about 15 minutes on 8 cores) |
| make seq | synthesises the sequencer and writes its SPICE netlist under build/seq |
| make seq-bench | runs the sequencer testbench around the real-number model on the RTL and on the gate netlist |
| make model SWEEP=codes CORNER=tt | block runs of the corner on the schematic of every block (about 85 CPU-s), the model's parameter file, and the model's frequency at each of the 128 codes, printed and written to build/model/CORNER/sweep.csv |
| make flow | takes cedtick_seq through the stock OpenROAD flow at the slow and fast corners and prints the route violations and the worst slacks (about 80 s) |
| make datasheet | builds doc/datasheet.md and its plots from the last `signoff run signoff/cedtick.toml` (build/signoff/cedtick) |

## Verification

Every figure comes from a transistor-level ngspice run with junction areas. signoff/cedtick.toml lists the leaf blocks vi_bias, idac and pd_stretch as schematics and cedtick_timing with its layout, so every bench that includes the timing core simulates its extraction (capacitance only, from Magic), while the bias lines keep their estimated wire loads. signoff/cedtick_timing.toml runs the kit's KLayout DRC, LVS and the extraction of the drawn core and one row on that block alone. The benches feed vref through its 100 kOhm source, drive the pins through 1 kOhm with 2 ns edges, and load each output with the next stage (a kit inverter). signoff runs each bench at the three corners of signoff/cedtick.limits.toml (tt at 1.2 V and 27 C, ss with wcs resistors and capacitors at 1.08 V and 0 C, ff with bcs at 1.32 V and 70 C), and at the conditions that a row names.

| bench | kind | what it runs | rows |
|---|---|---|---|
| trim | command, tools/trim.py | fits the code at 27 C and 1.2 V from two core runs against 1/I(code) and checks it with a third, beside which it runs 1.08 V, 1.32 V, 0 C and 70 C at that code (again at a new code if the check moves it); each core run ends at the third rise of osc and measures the two whole periods from the first, and at 1.2 V starts with c1 100 mV below vref so that the first rise comes within a few microseconds; the frequencies at codes 0 and 127 come from the fit | freq_trimmed, supply_sensitivity, temp_drift, run_power |
| wake | command, tools/wake.py | fits the code from the same two core runs as trim (with no check run, since the wake measures the frequency at that code), then powers the whole macro (core and synthesised sequencer at transistor level) up from zero with rst_n low, raises en at 40 us and runs to 550 us at the corner's own supply and temperature; beside it, two glitch decks from a running state drop en for 100 ns during count and across an osc rise in run | wake_ready, wake_settle, function_typical, function_corners, glitch_ready |
| osc | deck, bench/osc.sp | core alone from a settled state at code 58, first rise to second, ending at the second rise (85 us at most), 30 mismatch samples with fixed seeds | duty_cycle |
| pd | deck, bench/pd.sp | whole macro powered up from zero with rst_n low and en low, vdda, vddd and vref currents averaged over the last 100 us of 1 ms | pd_current, sequencer_leakage |
| pd_blocks | deck, bench/pd_blocks.sp | the core's blocks powered up into power-down, each on a supply of its own, current of each block | pd_blocks (stretch, 3 nA budget) |
| loop | deck, bench/loop.sp | V-to-I loop broken at the OTA input with two-sided (Tian) injection, AC | bias_loop_pm |
| startup | deck, bench/startup.sp | vi_bias and idac from the zero-current state on a supply ramp, after a long and after a 1 us power-down, with the time of rdy and the line error at rdy | bias_startup |
| current_mismatch | deck, bench/current_mismatch.sp | vi_bias and idac alone at code 58 with the detector units on vbp, 30 mismatch samples with fixed seeds | current_spread |
| stretch | deck, bench/stretch.sp | pd_stretch alone with its load, after pd pulses of 5 ns, 100 ns and 10 us | pd_stretch |
| model | command, tools/model.py | idac current per code from operating points at codes 0 and 127 (vi_bias and idac alone), C from the slope of one ramp and the detector delay from the vref crossing to the osc rise at codes 0, 64 and 127 (vi_bias, idac and the timing core from a running state), the wake time (with pd_stretch); then the model in Icarus against core runs at codes 0, 64, 127 and the code fitted from those three, each measuring the whole period from the first rise | model_agreement |
| logic | command, tools/logic.py | sequencer testbench (bench/seq_tb.sv) around the real-number model, on the RTL and on the gate netlist in Icarus | logic_bench, logic_reset |
| flow | command, tools/flow.py | stock OpenROAD flow of cedtick_seq (flow/config.mk, flow/constraint.sdc) at the kit's slow and fast Liberty corners with a 5% derate | logic_route, logic_setup_slack, logic_hold_slack |
| dac_steps | deck, bench/dac_steps.sp | vi_bias and idac alone, iout held at 0.2 V through a steering switch, operating points at codes 0 and 127; the current of each code is summed from the current of every unit instance, 30 mismatch samples with fixed seeds | dac_monotonic, dac_closure |
| dac_codes | deck, bench/dac_codes.sp | the same circuit without mismatch, one operating point for each of the 128 codes with the trim pins at 0 or vdd | dac_decode, dac_sum |
| xdet_delay | deck, bench/xdet_delay.sp | one detector (schematic) at the ramp slopes of codes 0, 64 and 127, recovery, and the output held high until rdy | no row, characterisation; signoff runs it only on request (`signoff sim`), so CI does not |
| timing | deck, bench/timing.sp, signoff/cedtick_timing.toml | the extracted timing core alone, fed 95 nA through a PMOS mirror | timing_duty |
| noise | deck, bench/noise.sp | vi_bias, idac and both detectors (schematic) with c1 held at the trip point of its detector, .noise referred to c1, integrated from 32.768 kHz to the first stage's unity gain and divided by the ramp slope; an estimate of the period jitter, not a simulated figure | period_jitter (stretch, 100 ns budget) |

Rows named in signoff/cedtick.limits.toml are the specification's. pd_stretch, glitch_ready, timing_duty, current_spread and the four dac rows are the project's own rows for the cases of the design reviews, and period_jitter is the project's stretch row for the jitter estimate. dac_steps sums the codes from two operating points a sample, because an operating point for every code costs about 1.3 s in ngspice, and dac_codes checks the decode and that sum code by code (doc/design_notes.rst).

The flow bench runs the stock OpenROAD flow of $FLOW_HOME on one thread with flow/config.mk. The flow synthesises rtl/cedtick_seq.sv with its own Yosys script, so the routed netlist is not build/seq/cedtick_seq.v, which the gate-level and transistor benches simulate, although both come from the same RTL. It times the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, which bound the macro's own corners, with a 5% derate each way (flow/constraint.sdc). osc is a clock of 30.5 us, en and rst_n are asynchronous and not timed, ready has an output delay of a fifth of the period, and pd is a level into the core's stretch. The flow stops after its final report, so no GDS is written, and its own `make lvs` is left out because it fails as installed.

The tests (`make test`) cover the period and duty extraction on synthetic square waves (known period and duty, swapped edges, truncated and garbled files, records shorter than two periods), the worst-case pick in both orders, the wake and glitch figures on synthetic waveforms, the code fit and its check with the runs made beside it (on a stand-in for the core run), the real-number model against a parameter file with a known answer and its refusal of short and garbled files, the slope and crossing measurements of the model bench, the parsing of the flow's reports, the sequencer testbench on RTL and gates, the SPICE converter of the sequencer netlist, and that the pd_blocks deck wires the blocks as cedtick_core does.

Four planted faults are in place, each a patch that signoff applies to a copy of the project. tests/faults/ready_one_rise_early.patch raises ready at the third rise of osc, and the sequencer tests must fail on it. tests/faults/resistor_footer_polarity.patch drives the footer under the reference resistor with pd instead of pd_n, and the pd_current row must fail on it. tests/faults/detector_d1_open.patch starts the metal4 column of d1 in the detector one channel low, which cuts the input pair's drains off the mirror load, and LVS of cedtick_timing must fail on it. tests/faults/capacitor_unit_on_c2.patch wires the last unit of the capacitor array to c2 instead of c1, in the schematic and in the drawn pattern alike, so LVS still matches; the model takes C from one c1 ramp and cannot see it, and the model_agreement row must fail on it.

## Budget

Measured against the design budgets at the typical corner unless a corner is named. The source of each figure is given. Each is a run of `signoff sim` or `signoff run` made on 2026-12-20 with the cells of this revision.

| quantity | budget | measured | source |
|---|---|---|---|
| c1 and c2 wiring of the drawn core | about 25 fF estimated before drawing | 86.9 fF each (capacitor array collection lines) | extraction in `signoff run signoff/cedtick_timing.toml` |
| detector inner nodes n1, x2, a, d1 | 2 fF estimated before drawing | 5.05, 3.78, 3.44, 3.05 fF | same run |
| drawn core alone at 95 nA, tt / slow / fast | 32.7 kHz on the schematic | 32.11 / 29.29 / 36.52 kHz, duty 49.95 to 49.97 % | timing row, same run |
| detector delay at code 64 slope (29.7 mV/us), schematic | 1.2 us with logic and reset | 0.885 us (1.055 us at code 0, 0.791 us at code 127) | `signoff sim signoff/cedtick.toml xdet_delay --corner tt` |
| power-down stretch, tt / slow / fast | at least 2 us | 4.31 / 6.74 / 2.90 us, 2.92 us at the shortest crossing (ff, bcs, 1.08 V, 70 C) | stretch bench, doc/crossed_corners.rst |
| power-down current, fast, 70 C, 1.32 V | 3 nA (5 nA limit) | 1.67 nA after power-up; by block 0.71 nA in vi_bias, 0.30 nA in idac, 0.40 nA in the timing core and 0.27 nA in the stretch | pd and pd_blocks benches of the CI run above |
| power-down current, 27 C, 1.32 V, tt / slow / fast | 1 nA (stretch row) | 1.15 / 1.04 / 1.18 nA (by block at 27 C not run on this revision) | pd bench of the CI run above |
| DAC benches, CPU time | 8 CPU-minutes | 2.1 CPU-minutes for dac_steps over 30 samples, 2.9 for dac_codes | `signoff sim signoff/cedtick.toml dac_steps --corner tt -j 2` and `... dac_codes --corner tt` |

Over budget: the bias settling at the slow corner meets its row (65.5 us) but not the 40 us design target. The power-down current at 27 C misses its 1 nA stretch row at fast (1.18 nA), and at tt and slow the figures of the pd bench (1.15 and 1.04 nA), averaged from 0.9 to 1 ms after power-up while the current still falls, are over it. The detectors on thick oxide took the fast corner from 1.33 to 0.89 nA on the first bias chain, and the degenerated chain, whose devices stay at the rails in power-down, and the segmented idac added it back, most of it the simulator's node shunt rather than device leakage (doc/design_notes.rst, signoff/pending).
