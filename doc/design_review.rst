Design review
=============

The plan was reviewed twice before design work by reviewers who had no part in it and worked concrete cases through it by hand. Nothing was simulated in either review. The table keeps each fault that held, its severity, the fix and the test or run that covers it now. A fault whose covering test is not built yet says so, and the missing part stands in the pending list that CI prints.

Severity is *blocks* (the slice fails a binding row or hangs) or *margin* (a row is met with less reserve than planned).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Calibration with the far end sending. A short across the CTLE output leaves about ±44 mV of data at the slicers, so the trim search ends anywhere in a ±44 mV window against a 45 mV half eye.
     - blocks
     - The CTLE's gates reach the pads through series switches, which open in calibration while the gates are tied to vtt.
     - slicer bench: trim search through the opened switches with the bench TX sending PRBS7
   * - R2
     - The CTLE input pair's offset (10 to 15 mV at 3σ at its output) adds to the trimmed slicer offset and no mismatch run sees it.
     - margin
     - Each slicer's trim absorbs both offsets because the short sits at the CTLE input. Trim range at least ±50 mV.
     - slicer bench: CTLE and slicer both in the 16-sample mismatch run, residual offset at the slicer input
   * - R3
     - Bang-bang dither undercounted. Four updates of latency and a 0.016 UI kick give 0.144 UIpp, which fails the 1e-12 rows at the slow corner.
     - blocks
     - DAC LSB of 300 ppm, kick of two LSB (0.0094 UI), latency of at most three updates, so 0.066 UIpp. Design eye 0.50 UI at slow.
     - logic unit bench measures the latency in clk125 cycles; the model prints the dither in track and both error rates at every corner (the rates are missed while the idac's carries stand, see L1)
   * - R4
     - The band aim leaves no room at slow, where rppd current, MIM and junctions pull 650 MHz at typical down to 500 to 595 MHz.
     - blocks
     - Bands aimed at 340 to 760 MHz at typical, 16 bands at most 10% apart.
     - ring bench at typical, slow and fast: coverage of 450 to 550 MHz and the band edges
   * - R5
     - Even phases carry the demux, whose 15 to 40 fF delay them 10 to 28 ps and use the whole spacing budget.
     - margin
     - Every phase drives one slicer and one equal second load (retiming flops or matching dummies in the demux).
     - ring bench: spread of the eight phase spacings with the slicers and demux as loads
   * - R6
     - The pseudo-differential ring can latch with both halves equal at power-up. Without clk125 the rx reset and dividers stay held and the sequence has no exit.
     - blocks
     - Differential kick held in reset, demux dividers reset from the reference domain, ring-alive step before calibration.
     - ring bench restart from the latched state; logic bench case of a ring that does not start; demux dividers reset from the reference domain in the logic unit bench. A start from a supply ramp with no initial conditions is no longer run (pending).
   * - R7
     - The lane cannot correct the phase it inherits, because the start phase leaves out the phase-buffer and StrongARM delay, and 200 bits give too few updates.
     - blocks
     - The start phase includes the measured ring-to-decision delay, the lane starts from the whole loop state and simulates 400 bits with at least 128 compared.
     - the model adds the ring-to-decision delay; the lane prints the phase error at hand-off and at the end, the bits compared and eye_width_error_pct against the model (model_agreement)
   * - R8
     - A 512-cycle count of clk125 leaves up to 3250 ppm for the phase loop, beyond what the kick slews within the time-out.
     - blocks
     - Count clk250, finish with 1024-cycle windows (488 ppm), integral step 2^-6 LSB, pull-in from ±1100 ppm within 10 µs.
     - logic bench (lock at ±300 ppm, starts 6 LSB past a coarse threshold, pull-in from ±1100 ppm) and the model's lock_time row over every start band
   * - R9
     - Constant relative gain holds only near mid-scale, so one LSB's step varies 3.5:1 over the DAC span.
     - margin
     - Bands at most 10% apart so the code lands within ±5% of mid-scale, d ln f / d ln I held to 0.9 to 1.1 there, DAC top bits segmented.
     - ring bench prints d ln f / d ln I around mid-scale in every band

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Lock is declared and monitored with a synchronised PRBS checker, so payload traffic after training reads as loss of lock, reopens the loop and ends in the phase time-out.
     - blocks
     - Lock is declared and monitored from the edge votes alone (transition count and short runs of equal votes). PRBS synchronisation is a status bit that never moves the sequencer.
     - logic bench: payload after lock with and without 0.3 UIpp of jitter keeps the lock
   * - S2
     - Before the band is found the rx logic can run from a 646 MHz ring at slow, clk250 at 3.1 ns, while the flow closes it at 4 ns.
     - blocks
     - The flow constrains clk250 and clk125 to the fastest band and code that the ring bench gives at each corner, with the 5% derate kept.
     - not built yet: the flow script (pending)
   * - S3
     - A lane started at the locked phase passes even with a loop that never works, because 22 updates move the phase only 0.21 UI inside a 0.25 UI half eye.
     - blocks
     - The lane starts 0.08 UI from the model's phase (early at typ and fast, late at slow) and fails when the mean phase error over its last eight updates exceeds half the dither plus 0.02 UI (0.08 rather than 0.15 UI, see P2).
     - lane bench at typ, slow and fast. The recorded run from a start code about 1400 ppm off (note on the lane's phase drift) failed the bench with all 387 bits correct, as it must.
   * - S4
     - After drift out of the DAC range, recovery searches the same band again and ends at the rail, because the four-step band search lands on one side of the target.
     - blocks
     - Loss of lock returns to the band step (or to start if clk250 has stopped), and the band search ends by comparing the two neighbouring bands.
     - logic bench: drift to a DAC rail returns to the band step and locks again; the band search compares both neighbours (logic unit bench)
   * - S5
     - The model and the eye bench leave out the aggressors, whose two -28 dB crosstalk terms can close 0.05 UI a side.
     - margin
     - The eye bench carries the channel with both aggressors active. The model will add both crosstalk responses with independent data and take the worst of several seeded phases.
     - eye bench (channel and both aggressors); the model adds both crosstalk responses with independent data and takes the worst of four seeded phases

Review of the first lane
------------------------

The first lane (every block as first-cut transistors, PRBS7 at the typical corner) was reviewed from its netlists, benches, logic and the CI run's traces, with short block runs and a phase-domain loop model where a number was needed. In that run the data samplers drifted from −0.04 to −0.46 UI at a steady 1400 ppm while the rows passed on a 0.8 UI eye.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The idac's binary part is a copy of a copy, so the current falls at every 16-code carry (447 to 448 is −1690 ppm at typical) and 511 to 512 falls 1.1%. A kick across such a carry moves the frequency the wrong way and the integral pushes further into the fault.
     - blocks
     - Next-unit division at three levels with cascoded segments, monotonic by construction, settling within 2 ns.
     - idac bench (every code at three corners with mismatch, rows idac_dnl_min and idac_dnl_max) and the logic bench's starts at codes 446 to 449 and 511. The divided cell is in the cell since the third attempt. Both DNL rows are met at the three corners over six mismatch samples (−0.27 to +0.22 LSB, idac bench runs of 20 December 2026), and the model's lock time and error rates are met at every corner. A code step still does not settle to 1% within 2 ns (pending).
   * - L2
     - The lane started at a code it never measured, one below the pre-run's, across a carry.
     - blocks
     - The lane starts from the model's start file with no pre-runs, and the model's ring table is taken code by code from block runs at the same corner.
     - lane bench: fails when the logic trace's first row differs from the start file
   * - L3
     - The PRBS rows counted bits without lock, and the dither figure measured the drift.
     - blocks
     - Lock from the votes, carried in the start file. The lane starts 0.08 UI off the model's phase and fails when the mean phase error over its last eight updates exceeds half the dither plus 0.02 UI.
     - lane bench at typical, slow and fast, and the recorded run from a start code about 1450 ppm off (note "Drift check of the lane's hold test"), which fails the test with an unwrapped phase error of −0.648 UI
   * - L4
     - The ring's PMOS bias node settles to 83% in 8 ns at slow after a code step, so the loop latency grows to about 3.65 updates.
     - margin
     - Bias leg and PMOS diode raised from 8 to 32 units.
     - ring bench: code step at slow, settled fraction 8 ns after the step and time to 90% (7.0 ns against 4 ns with the divided idac, 4.8 ns with the copied one, pending)
   * - L5
     - A latched ring with settled bias stays latched through a kick, so a second kick cannot restart it.
     - blocks
     - Ring enable: an NMOS from iin to vss and a PMOS from vbp to vdd. The restart drops the enable, holds the kick, raises the enable and releases the kick.
     - ring bench restart from the latched state (kick alone does not restart, the enable sequence does); logic bench case of a ring that does not start
   * - L6
     - Phase spacing was measured without mismatch.
     - margin
     - Longer and wider first buffer inverter; the ring in a mismatch run.
     - ring_spacing bench, row ring_phase_spacing over five mismatch samples. The case still holds after three recorded attempts, at 14.7 ps at typical and up to 17.8 ps at fast against 10 ps (pending, see the note on the third attempt).
   * - L7
     - bits.align searched ±100 shifts on PRBS7 and kept the fewest errors over different bit sets, so a wrong alignment passed.
     - blocks
     - Shift window shorter than the PRBS period, the same received bits compared at every shift.
     - unit test with the alias case (tests/test_bits.py)
   * - L8
     - The energy read low without failing on a reversed sense source, a dropped block or a doubled rate, and the logic draws no power in d_cosim.
     - margin
     - Fail on a block that sinks current, check the block list against the lane's sense sources and the rate against the bits, name the logic's power as pending until the flow reports it.
     - unit tests in tests/test_energy.py; the logic's power stands on the pending list
   * - L9
     - The code that prints the sign-off figures was untested, so a worst taken as a best or a figure from the wrong node passed.
     - blocks
     - Each bench's figures come from a function of its output files, tested on small cases.
     - unit tests of the eye, slicer, channel, ring, idac, model-input, logic-bench and lane figures on tests/cases
   * - L10
     - The slicer bench loaded the CTLE with 35 fF instead of seven clocked slicers and clocked from a buffer unlike the ring's.
     - margin
     - The other seven slicers on their phases, each clocked through a copy of the ring's phase buffer with the demux's clock load.
     - slicer bench (16 samples at each corner)
   * - L11
     - Six ngspice runners with five error lists, a local .spiceinit overriding signoff's start-up file, one time-out.
     - margin
     - One tested runner that refuses a local .spiceinit.
     - tools/spice_run.py and its unit tests (error log, run that stops short, failed measure, missing file, CPU limit)
   * - L12
     - Ring coverage took each band as the span from code 0 to 1023, so a jump inside a band was invisible.
     - margin
     - Coverage from per-code frequencies, and a step above half a band step counts as a gap.
     - ring bench and the unit test with a band that jumps
   * - L13
     - The loop filter loaded its start values once after the dividers' reset, so a search could not write the DAC while clk250 ran, and a rail raised no flag.
     - blocks
     - Separate loop reset, synchronised load strobe, rail flag, and a code register that loads through the same strobe.
     - logic bench (codes 300 then 700 written with clk250 running, the search writing codes while the ring runs, drift to a rail) and the logic unit bench
   * - L14
     - The logic bench was open loop, so the DAC's sign, the dither and the capture could not fail there.
     - blocks
     - The logic bench closes the loops around the model.
     - logic bench (twenty cases through the model)
   * - L15
     - CI took 57 minutes on 8 cores, and on a two-core machine it would pass its 120-minute limit.
     - blocks
     - The CPU budget of the plan, with each bench printing its own CPU time.
     - CI prints each bench's CPU time from the runs that signoff leaves

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - At the measured 13 CPU s a simulated nanosecond the lane costs 43 CPU minutes a corner, and the plan's items added up to 220 CPU minutes.
     - blocks
     - The lane's cost cut to at most 5 CPU s a simulated nanosecond, faults at most 5 CPU minutes a corner.
     - the lane prints cpu_s_per_ns and CI prints each bench's CPU time
   * - P2
     - A 0.15 UI start offset takes about 18 updates to pull in, leaving fewer than 128 bits of 400.
     - blocks
     - Start 0.08 UI off with at most 40 ns of start-up.
     - lane bench at typical, slow and fast
   * - P3
     - No single window of votes serves lock in both the lane and the model: a short window declares lock on a slipping loop, and the specified jitter keeps the votes one-sided for about 60 words.
     - blocks
     - Lock over windows of 256 words with a counted frequency check and a limit on glitches (an edge sample unlike two equal neighbouring bits), dropped only far above the 46% imbalance of the jitter.
     - logic bench: a far end 3000 ppm off is never declared locked, starts from ±1100 ppm pull in, payload with 0.3 UIpp of jitter keeps the lock
   * - P4
     - An uncascoded segment gains 2.5 to 6% of its current when it moves from the fine bus to iout, a step of 3 to 8 LSB at code 512.
     - margin
     - Cascoded segments at low overdrive, DNL at most +1 LSB.
     - idac bench rows and its headroom figures. The cascoded cell is in the project, its segment carries are within +0.22 LSB and the segment sources keep −13 to +20 mV above the model's vdsat at slow, where the rows still hold.
   * - P5
     - One 256-cycle count can misread by about 7 LSB, so the code search can hand over about 2400 ppm.
     - margin
     - A redundant search that re-centres after the coarse steps, so the fine steps span ±16 codes.
     - logic bench starts 6 LSB on either side of a coarse threshold; logic unit bench; lock_time row

Found in the project's runs
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - An off band unit leaves its capacitor's bottom plate floating. The plate charges through the switch junction a little less each period, so the ring at a held code crept up by about 400 ppm over 150 ns at slow, the model's table and the lane's snapshot read an earlier ring, and the slow lane held a steady −0.058 UI with its code 2 LSB below the integral.
     - blocks
     - A minimum NMOS from each plate to its node, gated by the band bit, ties the off plate to the node in the low half of every period (note "Ring frequency creeps at a held code").
     - lane bench hold test at typical, slow and fast
   * - D2
     - The drawn ring's nodes carry about 22 fF of wiring each (35 fF in the first floorplan), and the extracted ring's top band at slow fell from 563.6 to 524.6 MHz, so the bands no longer covered 450 to 550 MHz.
     - blocks
     - Stage pairs placed two by two with short node links, and a quarter more current per stage (20 and 5 starving units) at the same DAC code (note "Ring nodes carried a full-width track each").
     - ring bench on the extracted ring in the ring's configuration, row ring_band_coverage at every corner; LVS with the planted band-switch fault
   * - D3
     - Magic lists each finger of the drawn ring as a device, 1025 instances against the schematic's 241, which would add about half again to the lane's device evaluations.
     - margin
     - The extracted netlist's parallel fingers merged into one instance with m, every capacitor kept (`tools/merge_parallel.py`).
     - unit tests of the merge, and signoff's check that the project's netlist matches the schematic and holds at least half of Magic's capacitance

Review of the drawn ring
------------------------

The slice with its drawn ring was reviewed from its netlists, benches, logic and CI run, with short runs of the bias and idac over 81 points of process, passives, supply and temperature, ring runs at crossed corners, and one-line slips in the logic and in measurement code. Every case is in the table below with the test or run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The ring's current copied the bias block's constant-gm current, which goes as 1/(μR²) and spans 65.3 to 178.6 µA at code 512 over the specified ranges (2.74:1), while the locked corners sit at 109 to 111 µA. At ss, wcs, 1.14 V and −40 °C the fastest setting ran 392.6 MHz, and at ff, bcs, 1.14 V and 105 °C the slowest ran 583.9 MHz, so no band reached 450 to 550 MHz there.
     - blocks
     - A three-bit range trim of the idac's reference diode (61 down to 13 units, 1.22 to 1.26 a step in current), searched by the sequencer before the band, and a reference that sums a VGS/R current with a small constant-gm current (iref 38 to 68 µA over corners and temperature, 1.78:1).
     - ring_band_coverage in the ring's own configuration on the extracted ring at typ, slow, fast, slow_cold and fast_hot over the range the search keeps and its gap neighbour; `make crossed` (table "Crossed corners") runs the ring, idac, eye, slicer and demux at five crossings
   * - V2
     - At a fixed setting the ring moved +0.30 %/K and +540 ppm/mV (typ, band 8, code 512), so about 27 K of drift after lock reached a DAC rail, and a 1 mV supply step moved it further than a kick slews. The uncascoded reference mirrors and offset units caused most of it.
     - margin
     - Every idac unit cascoded on one gate (iout/iref within 0.17 % over six corners on one sample), cascoded reference mirrors in the bias block, and the VGS/R share of the reference cancelling most of the ring's rise with temperature. At typ the spread is 2.96 % and 113 ppm/mV. The ring's own coefficients on a fixed current (a 10.4 % rise at ss against 2.8 % at ff, and +204 to +307 ppm/mV at ss against −529 to −738 at ff) cannot both be cancelled by one reference, so the slow and fast ends and some crossings stay over the limits (notes "Idac reference drift over temperature" and "Ring supply sensitivity at a fixed current").
     - ring bench prints drift_temp_pct and supply_ppm_per_mv at the kept range, band 8 and code 512, held by the project rows ring_drift_temp and ring_supply at typ and recorded at the crossings by `make crossed`; logic bench drift cases
   * - V4
     - d ln f / d ln I is 0.73 to 0.76 at slow and a code step settles in 7.7 ns, and the model took the ring's settling from an ideal current source (1.9 ns at slow against about 3.3 ns with the idac).
     - margin
     - The model's settling comes from a code step (512 to 576) on the real idac at the kept range, judged by the phase lag of the ring (4.3 to 5.0 ns; note "Ring settling from the idac's code step").
     - model bench prints ring_settle_ns and dither_ui_pp at every corner; the timing budget's restatement with the measured dither stands on the pending list
   * - V3
     - Phase spacing on the extracted ring under mismatch is 7.0 to 16.1 ps, so the data samplers of the worst sample sit 0.033 UI off the edge grid against 0.02 budgeted, while the model's phases were ideal.
     - margin
     - The row stays unmet after three attempts (note "Ring phase spacing, third attempt"). The model moves every data instant 16.1 ps toward its nearer crossing, stated beside the estimate as estimate_spacing_error_ps.
     - ring_phase_spacing row (printed unmet with its best figure); model unit tests that fail when the spacing error is dropped or moved away from the crossing; ber rows and margin_1e15 from the model bench
   * - V5
     - The error-rate estimate projected the random jitter through the waveform's slope at the sampling instant, so on a flat-topped eye the worst bit at typ read 0.57 UI from its crossing, which lies 0.357 UI away. The printed rates were about 100 decades optimistic, and every slicer took slicer 0's offset.
     - margin
     - Each bit is estimated from the time distance between its instant and its slicer's own threshold crossing on either side, over the timing jitter, with the slicer noise through each crossing's slope and at the instant (note "Error estimate through the slope at the sampling instant"). Each slicer carries its own 12 mV residual in its worse direction. In the model bench on the files of commit 88fb00f the worst rates moved from log10 −118 and −271 to −40.6 and −49.1, and margin_1e15 from 0.22 to 0.137 UI, all at slow.
     - model unit tests on trapezoid eyes (flat top, unequal edges in both orders, a 10 mV threshold, a shifted instant, residuals in both orders), which fail on the slope at the instant; ber_poles_low, ber_poles_high and margin_1e15 at every corner; the bathtub written beside each model run
   * - V6
     - The logic bench could not see the loop's latency, so one more register in the vote path passed every lock, dither and payload case.
     - margin
     - A case that drives rx_logic behind the model's demux timing with one late crossing at each of the 16 positions of a word and times the code's move, 2.55 clk125 cycles on average (2.08 to 3.02) against at most three. No dither limit is held, because neither the frequency budget's 0.066 UIpp nor the timing budget's 0.096 UIpp is met by the model (0.069 to 0.102 UIpp), and that stands in the pending list as loop_dither.
     - logic bench case vote_to_code_latency; the patch tests/faults/vote_register.patch, applied to a copy, reads 3.55 cycles and fails it
   * - V7
     - The eye row saw one aggressor phase and 128 bits of PRBS7, shorter than the trace's 10 UI tail. The demux had no bench of its own, and its dynamic flops on c6 sample the c2 flops as c2 falls, which slow phase edges at a crossed corner could break.
     - margin
     - Both aggressors' phases swept over a 4 × 4 grid at slow (`make eye-phases`, page "Eye over aggressor phases and PRBS15"): 0.805 to 0.828 UI and 574 to 610 mV, worst pair 0 and 0.25 UI, at which the eye bench now runs. PRBS15 at slow over bits 0 to 5589 in six overlapping runs (`make eye-prbs15`): 0.781 UI and 547 mV. A short demux bench: the eight slicer outputs timed from the slicer's decision delay into the demux, clocked by ring phases with 100 ps edges through kit resistors, every bit compared at a fixed latency.
     - eye bench at the sweep's worst pair (rows ctle_eye_width and ctle_eye_height), the sweep's table script failing when the bench's default is not the worst pair; demux bench, project row demux_bit_errors at typ, slow and fast, and in `make crossed` at the five crossings
   * - V8
     - Documents cited 57 run folders outside the project, the crossed-corner figures came from a configuration outside it, two CPU rows of the pending list no longer failed, swapping the minimum and maximum of the ring's slope and band step passed every test, `make test` failed in a fresh shell, and `make cpu` printed a failure on every clean run.
     - margin
     - Every page and note cites the commit or make target behind each figure, and a figure that no committed target makes again says so. `make crossed` runs committed configurations (crossed/). The Makefile builds its own virtual environment from requirements.txt, .ci/run checks each tool and the kit before it starts, `make cpu` reads only the two configurations' run folders with the machine's core count and load beside the table, and `make lane` prints its stage and the lane's simulated time once a minute. The lane's stand-ins are removed.
     - `git grep` for paths outside the project finds none; ring figure tests on a table with unequal slopes and steps in both orders; `make unit` in a fresh shell with an empty HOME; the CI run on a clean clone

Review of the plan revised for the range trim
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - At ss, wcs, 1.14 V and −40 °C the kept range must carry 1.6 to 1.8 times that corner's constant-gm current, where the idac's cascodes and LSB units already sat 13 and 57 mV below Vdsat, and cascoding the keep units takes more headroom. Nothing judged the idac there.
     - blocks
     - The idac's stack budgeted at slow_cold at code 1023 of the highest range judged, with wider LSB switches that also let its DC sweep converge there (notes "Idac stack at the top ranges" and "Idac sweep at ss and −40 °C"); the bench prints every level's headroom at every corner. The ring's loaded deck starts each slicer latch from its decision, so the ring configuration finds its operating point at slow_cold (note "Ring bench operating point with the slicers loaded").
     - idac bench DNL over every range that the ring can need at that corner, with its headroom, in `make crossed` at slow_cold; ring configuration at slow_cold with the slicers loaded
   * - Q2
     - At slow the DAC spans ±10.8 % of frequency and the search lands up to 5 % off mid-scale, so a link that locks hot and cools reached the rail near 46 °C with 8 % allowed from 27 °C to each end, and a drift case starting at 27 °C passes by construction.
     - margin
     - At most 6 % end to end over −40, 27 and 105 °C at a fixed setting (row ring_drift_temp).
     - logic bench drift cases: the ring moves by the whole 6 % over 200 µs at the slow corner's LSB, from codes 342 and 682 toward the nearer rail and away from it, each keeping lock with no re-band
   * - Q3
     - Constraining the flow to the fastest range, band and code asks for 1.3 to 1.6 GHz at fast, which the sequence never writes, and the logic bench's tables scaled by 0.6 and 1.6 reached only 4.4 of the 7 range steps.
     - blocks
     - The range search never writes a range above its first probe that counted fast, and the ring bench prints the fastest frequency the searches can write at each corner (f_search_max_mhz). Tables scaled by 0.45 and 2.2.
     - ring bench and the ring's configuration print f_search_max_mhz at every corner; logic bench and logic unit bench cases that keep range 7 with the table at 0.45 and range 0 with it at 2.2
   * - Q4
     - Four aggressor phases would cost about 800 CPU s a corner in the eye bench against 300, and the ring bench's drift and supply runs about eight more ring runs, about 190 quiet CPU minutes in all.
     - margin
     - The phase sweep is a recorded make target (16 runs, 1812 CPU s at slow) and CI's eye bench runs one pair, 95 to 102 CPU s a corner. Drift and supply run at typ in CI and at the crossings in `make crossed`.
     - `make eye-phases` and its page; the CPU table of the CI run
   * - Q5
     - The rebuilt estimate would still leave out the ring's own jitter (0.004 to 0.012 UI rms behind a 3 to 7 MHz loop), and a symmetric flat-top test passes with the crossings swapped, the threshold taken at 0 V or a bathtub shift that moves nothing.
     - margin
     - σt is the root-sum-square of the transmitter's 0.018 UI and the ring's jitter, now the loop's wander under the clock path's measured noise (see C1).
     - model unit tests off-centre on a trapezoid with 60 and 240 ps edges in both orders, with a 10 mV threshold on a one and a zero, and at an instant shifted by ±40 ps with a one-bit bathtub margin

Clock path noise
----------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The bias block's noise reached the ring unfiltered: −80 dBc/Hz at 1 MHz, 0.15 UI rms wander, estimates near 1e-3.
     - blocks
     - Idac reference filter, bypassed after range changes.
     - rows ring_phase_noise, ber_poles_low and ber_poles_high, idac_range_settle and idac_range_residual; make crossed
