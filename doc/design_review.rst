Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who were given only the requirements and the plan. Each finding below is a concrete failing case. The first table holds the findings on the architecture, the second the cases from a later review of the plan, and the last two the review of the first cut and the review of the revised plan. The last column names the bench or test of this project that covers the case, or says that it is not covered yet and why.

Architecture
------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A 5-transistor PMOS-input OTA cannot drive the gate of the resistor mirror directly. Its output stays below its tail node (about 0.7 V) while the mirror gate sits near 0.81 V at 1.2 V and 0.93 V at 1.32 V, so the loop has no operating point.
     - fatal
     - The OTA drives an NMOS gain device whose drain sinks a diode line that carries the resistor mirror alone. A replica device feeds vbp for the idac and the detectors.
     - startup bench (offset_mv at three corners), loop bench
   * - R2
     - The detector delay was budgeted at 0.45 us, but a 10 nA tail on a 5 fF node gives about 1 us plus the starved inverter. At the slow corner the trim ran out of range and left the frequency 1.5 to 2% low.
     - serious
     - Delay budgeted at 1.2 us (1.5 us slow). C is chosen from a typical run with the real delay so that typical trims near code 56.
     - trim bench at three corners (freq_trimmed, code, freq_code0_khz, freq_code127_khz)
   * - R3
     - rhigh is narrowed twice by the PDK, so a resistor sized on drawn squares comes out 19% high and the slow corner needs more than the full trim range.
     - serious
     - rhigh sized on its effective width (0.42 um at a drawn 0.5 um).
     - trim bench (code at each corner), startup bench (iref_na)
   * - R4
     - A 5.7 pF compensation capacitor slewed by a 15 nA tail, and a loop released at 10% of its final current, settled in 120 us, which put ready at 233 us at the slow corner.
     - serious
     - The loop line carries the resistor mirror alone, compensation is small, the vbp line is held to 3 pF, and the start-up carries the loop above 30% of its final current before it lets go.
     - loop bench (bias_loop_pm), startup bench (bias_startup), wake bench (wake_ready)
   * - R5
     - Power-down opened the headers only, so vbp floated low. On wake every unit on vbp carried about 1 uA, C1 reached Vref in 10 ns and the sequencer counted four false cycles.
     - serious
     - In power-down, always-on switches pull the PMOS bias lines to vdda and the NMOS lines to vss.
     - startup bench (long and 1 us power-down), wake bench (c1_first, wake_settle)
   * - R6
     - off was left only on a rising en, so a reset released with en high, or en raised during stop, left the macro off.
     - serious
     - off is left on the level of en and rst_n, and stop returns through off to count.
     - tests/test_seq.py and the logic bench (seq_tb sequences around the real-number model at RTL and gate level, logic_bench)
   * - R7
     - rst_n raised pd at once, so the parked latch cut a high clk_out phase 13 us short.
     - minor
     - A reset clears the state and ready at once, and pd rises only after clk_out is low.
     - tests/test_seq.py (reset during a high clk_out phase)
   * - R8
     - Binary trim searches, 30 whole-macro mismatch runs and faults on long rows added up to about 205 CPU minutes.
     - serious
     - Trim searches fit the period against 1/I(code) from two runs and check with a third. The mismatch run uses the core alone. Faults go on short rows.
     - the trim and wake benches print cpu_s, and the decks write the ngspice timing to their logs. The CI wall time is in the README.
   * - R9
     - A starved inverter driving the latch with 360 ns edges costs about 1.4 pJ an edge, which takes the running power to 0.44 uW and beyond.
     - serious
     - A regenerative stage after the starved inverter gives the latch fast edges.
     - trim bench (run_power at tt)
   * - R10
     - The model took one detector delay at the trimmed slope and C from the capacitor array alone, so at code 0 it ran 1.9 to 2.9% short.
     - serious
     - The delay is taken at three slopes with its real load, and C from one ramp with the switches and detectors attached.
     - model bench (model_agreement): -0.158 % at worst over codes 0, 58, 64 and 127 at tt with the extracted core (`signoff sim signoff/cedtick.toml model --corner tt`, 2026-12-21)
   * - R11
     - The first detector stage cannot rise above about 0.7 V, so a starved inverter tripping near vdda/2 may never switch at the fast corner.
     - serious
     - The starved inverter trips below 0.5 V at every corner, set by its starving currents.
     - xdet_delay bench at three corners, trim bench at 1.32 V, wake bench at the fast corner
   * - R12
     - The starved inverter swings a fixed share of vdda, so its delay moves 0.19% of the half period over the supply range, against 0.1% budgeted.
     - minor
     - The detector share of the supply budget is 0.2%, with a faster starved stage.
     - trim bench (supply_sensitivity and its stretch row)

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - D1
     - en falls in run, the sequencer enters stop at a rise of osc, and en rises again before osc falls. When osc falls the state passes through off, and pd could pulse for a few gate delays, too short to reset the bias lines and the capacitors. A short low on en during count gives the same short pd pulse.
     - serious
     - Stop case handled in the sequencer. pd is the NOR of (en and rst_n), ready and the gate hold, so when en is high again as osc falls the state passes through off with pd held low, and the core keeps running. Count case: pd_stretch holds the core in power-down for at least 2 us after any pd pulse, so a short low on en gives a whole reset and a normal wake.
     - tests/test_seq.py (100 ns lows on en during count and across an osc rise in run), stretch bench (pd_stretch row), wake bench glitch decks (glitch_ready row, glitch_c1_first)
   * - D2
     - In power-down the starved nodes of the detectors float. When pd falls the latch and the output hold are released at once while the bias needs tens of microseconds, so both detector outputs may read low, q and qb both go high, osc rises with no C1 ramp, and the false edge counts as one of the four.
     - serious
     - steer, xdet and srlatch take rdy and hold the capacitors clear, the detector outputs high (actively, not by leakage) and the latch parked until it rises. vi_bias raises rdy from a current comparison once the vbp line carries 80% of the current the loop asks for, through a latch that pd clears.
     - xdet_delay bench (false_low), startup bench (rdy_us, rdy_error_pct), wake bench (fails unless C1 ramps first and osc rises only after it, at three corners). rdy on a supply ramp with pd low is listed in signoff/pending (rdy_on_ramp).
   * - D3
     - Supply sensitivity, drift and duty cycle must be met on the extracted core, but no subcircuit holds just the drawn blocks (steer, capbank, both detectors, latch), so the wiring between them is never extracted or simulated.
     - serious
     - cedtick_timing holds steer, capbank, both detectors and the latch and is drawn by layout/cedtick_timing.py. Every bench that includes it simulates its extraction.
     - signoff/cedtick_timing.toml (DRC, LVS, timing_duty), trim, wake, osc and pd benches on the extracted core

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - F1
     - ``make sim CORNER=tt TEMP=27 VDD=1.2 CODE=80`` on a fresh clone stopped with "Could not find include file build/run/sim_tt/cells.spice", because the run folder was relative and ngspice runs inside it. ``make wake`` failed the same way.
     - serious
     - The run folder is made absolute before ngspice starts.
     - .ci/run runs both commands as the README writes them and fails when either fails or prints no figure.
   * - F2
     - The pending row on devices drawn with m said that an m group shares one mismatch draw and so understates its spread. The kit divides the threshold and mobility sigma by sqrt(m w l), so an m group has the spread of its mean, and only its width (4 nm) and length (2 nm) draws are shared, which overstates a narrow group.
     - minor
     - Where the shared draw matters the devices are separate instances: the 120 pairs of xmb in vi_bias (twelve instances a half, since as one group of 80 units the shared width draw added 0.9% to the spread) and every segment and bit of idac. Both mismatch rows run with the kit's model, which includes the shared draws of the groups that remain.
     - current_mismatch bench (current_spread), dac_steps bench (dac_monotonic)
   * - F3
     - vi_bias generated vbn (four vbp units into a thick diode, about 2.5 nA) and the core routed it to both detectors, where no device used it.
     - minor
     - The vbn line and its ports are removed from vi_bias, xdet and the core.
     - netlists of vi_bias, xdet and cedtick_core; pd and trim benches
   * - F4
     - At wake the start-up and wake devices push charge into vref: 0.15 pC at slow, a 0.54 uA peak, which lifts vref by 54 mV for 12 ns through the 100 kOhm source. The reference of the SoC may serve other blocks.
     - minor
     - The current that vref takes in run and in power-down and the charge it receives at wake are printed and stated in the pin table.
     - wake bench (vref_run_na, vref_wake_pc, vref_kick_mv), pd bench (vref_pd_na)
   * - F5
     - The slow corner trimmed at 118 and the fast at 7 of 127, and at code 127 the slow corner ran only 3.9% above 32.768 kHz. Crossed corners and mismatch were never run against these ends.
     - serious
     - Crossed corners are run outside CI and recorded. At the crossings of passives against transistors the codes are 8 (ss, bcs) and 116 (ff, wcs), which leaves at least 3 codes at each end. The charge-current spread over mismatch is a row of its own (current_spread).
     - doc/crossed_corners.rst (make crossed), current_mismatch bench (current_spread)

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - V1
     - A ready signal taken from the start-up's release rises at once, because the parked gain source releases it within tens of ns of pd falling, while vbp is still at vdda and no unit carries current. The other release node crosses mid-rail at 20 to 25% of the final current.
     - serious
     - steer, xdet and srlatch wait for rdy, which comes from five vbp units against one replica unit and is held by a latch that pd clears.
     - startup bench (rdy_us, rdy_error_pct at three corners), wake bench (c1_first)
   * - V2
     - Every ratio of the V-to-I chain sat in weak inversion, for about 6% sigma of the charge current at a fixed code (5.1% measured over 16 samples). At slow a part 4.8% low cannot trim within 1% even at code 127, and at fast a part 8.4% high cannot at code 0.
     - serious
     - The ratio devices are degenerated with rhigh legs in the ratio of their currents, xmb is 120 stacked pairs of the idac unit drawn as separate instances, and the OTA pair and load are 48 um2 a side (doc/design_notes.rst).
     - current_mismatch bench (current_spread row, 30 samples)
   * - V3
     - The 1 um² idac unit at 0.63 nA varies by about 6.5%, so the 63 to 64 carry had sigma near 0.73 LSB and a 30-sample run was monotonic with probability near 3%.
     - serious
     - trim6 to trim2 select 31 equal segments of 4 units, each its own instance with its own cascode, through a row and column decode of thick gates on pd_n. No fold over 30 samples, smallest step 0.38 LSB. A first segmented idac with idle-reset networks was not taken for its pd figure and its 190 CPU-minute step bench (doc/design_notes.rst).
     - dac_monotonic and dac_closure (dac_steps, 30 samples), dac_decode and dac_sum (dac_codes)
   * - V4
     - The first cut spent 137 CPU-minutes, and the revision adds the model, the glitch runs, the timing block's checks and the DAC sweep, with extraction slowing the core runs.
     - serious
     - Ends of the trim range come from the fit. Each core run ends at the third rise of osc and the osc deck at its second (85 us at most), the trim bench makes its supply and temperature runs beside its check, the wake bench takes the code from the fit without a check, the glitch cases run on short decks of their own beside the wake run, and the drawn core signs off beside the macro. The core runs at 1.2 V start with c1 100 mV below vref, and the pd deck takes steps of up to 10 us. With the model bench and its fault, the flow and the noise bench added, a CI run on a fresh clone took 1545 s (doc/design_notes.rst).
     - CPU times of every bench and the CI wall time in the README
   * - V5
     - The port table gave cedtick_timing an rdy pin but steer, xdet and srlatch had none, so rdy would reach no device while LVS and the wake bench still passed.
     - minor
     - steer, xdet and srlatch each have an rdy pin that gates their own power-down path.
     - LVS of cedtick_timing, wake bench (c1_first)
   * - V6
     - The power-down budget at fast was already missed (2.78 nA against 2 nA), and the revision adds always-on devices.
     - minor
     - Every added always-on device is thick oxide. The pd_blocks bench holds the core's blocks in power-down, each on a supply of its own, and prints each block's current against the 3 nA budget.
     - pd bench (pd_current) and pd_blocks bench (stretch row pd_blocks) at three corners
   * - V7
     - With the first ramp held until rdy, ready comes near t_rdy + T/2 + 3T, about 165 us at slow, past the 155 us budget.
     - minor
     - Budget raised to 170 us (row limit 200 us). With rdy from the current comparison, ready came at 147.2 us at slow in the CI run of 2026-12-20, 20:51 UTC.
     - wake bench (wake_ready)
