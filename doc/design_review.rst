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
     - logic unit bench measures the latency in clk125 cycles. The model's dither and error rates are not built yet.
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
     - ring bench and lane start from a supply ramp with no initial conditions. The ring-alive step and its logic bench case are not built yet.
   * - R7
     - The lane cannot correct the phase it inherits, because the start phase leaves out the phase-buffer and StrongARM delay, and 200 bits give too few updates.
     - blocks
     - The start phase includes the measured ring-to-decision delay, the lane starts from the whole loop state and simulates 400 bits with at least 128 compared.
     - lane bench prints the phase error at hand-off and the bits compared. The model's part and the model_agreement row are not built yet.
   * - R8
     - A 512-cycle count of clk125 leaves up to 3250 ppm for the phase loop, beyond what the kick slews within the time-out.
     - blocks
     - Count clk250, finish with 1024-cycle windows (488 ppm), integral step 2^-6 LSB, pull-in from ±1100 ppm within 10 µs.
     - loop filter gains are in the logic unit bench. The frequency search, its logic bench case and the lock_time row are not built yet.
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
     - not built yet: the sequencer and its logic bench case with payload after lock
   * - S2
     - Before the band is found the rx logic can run from a 646 MHz ring at slow, clk250 at 3.1 ns, while the flow closes it at 4 ns.
     - blocks
     - The flow constrains clk250 and clk125 to the fastest band and code that the ring bench gives at each corner, with the 5% derate kept.
     - not built yet: the flow script
   * - S3
     - A lane started at the locked phase passes even with a loop that never works, because 22 updates move the phase only 0.21 UI inside a 0.25 UI half eye.
     - blocks
     - The lane can start 0.15 UI from the chosen phase and reports whether the loop brings it back within its dither.
     - The case holds. The typical lane in CI compared 256 bits with no error while its samplers drifted from 0.18 to 0.45 UI early (see the note on the lane's phase drift). The lane prints the phase error at hand-off and at the end, and the 0.15 UI start offset option exists, but no bench fails on the drift yet, and both stand on the pending list.
   * - S4
     - After drift out of the DAC range, recovery searches the same band again and ends at the rail, because the four-step band search lands on one side of the target.
     - blocks
     - Loss of lock returns to the band step (or to start if clk250 has stopped), and the band search ends by comparing the two neighbouring bands.
     - not built yet: the band search and its logic bench case
   * - S5
     - The model and the eye bench leave out the aggressors, whose two -28 dB crosstalk terms can close 0.05 UI a side.
     - margin
     - The eye bench carries the channel with both aggressors active. The model will add both crosstalk responses with independent data and take the worst of several seeded phases.
     - eye bench (channel and both aggressors). The model's part is not built yet.
