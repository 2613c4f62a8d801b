# CTLE

The CTLE is one source-degenerated NMOS differential stage with rppd loads and split tails. A resistor and a MIM capacitor between the two sources set one zero and one pole, so the stage has about 7 dB more gain at 1 GHz than at DC and makes up much of the channel's 6 dB of loss at the Nyquist frequency. The outputs drive the eight slicers directly.

The input transistors reach the line through series transmission gates. With cal high, the switches open and the input transistors' gates are tied to vtt, so every slicer sees the CTLE's own offset on a quiet input while the far end keeps sending. Each slicer trim then absorbs the CTLE offset together with its own.

The tails mirror the 100 µA that the bias block sources into the diode at ibias, nine to one on each side, so the stage draws 1.99 mW at typical. Because that current is a threshold voltage over an rppd resistor, the drop across the rppd loads does not depend on the resistor corner, and the output common mode stays between 0.80 and 0.83 V at the three corners.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| inp, inn | in | line, from rx_term behind the ESD |
| vtt | in | termination voltage, the gate level during calibration |
| outp, outn | out | equalised output to the eight slicers, outp follows inp |
| cal | in | full-swing digital, high opens the input switches |
| ibias | in | 100 µA sourced into the tail diode |
| vdd, vss | supply | |

## Devices

| Device | Size | Reason |
|---|---|---|
| xm1, xm2 (input pair) | 40 µm / 0.18 µm, 8 fingers | 8.1 mS at 0.83 mA with the sources near 0.24 V. The length is above minimum because the thin-oxide NMOS has a threshold about 0.1 V higher at 0.13 µm. |
| xrlp, xrln (loads) | rppd 4 µm × 7 µm, 470 Ω | 0.38 V drop at 0.8 mA, so the output sits near 0.82 V for the slicers' NMOS inputs |
| xrs (degeneration) | rppd 2 µm × 5 µm, 680 Ω | gm·Rs/2 near 2.7, which sets the peaking |
| xcs (degeneration) | cmim 26 µm × 26 µm, 1.0 pF | zero near 230 MHz |
| xmtp, xmtn (tails) | 9 × 24 µm / 0.5 µm | 0.83 mA each at typical. At slow they carry 0.65 mA with 0.24 V across them against a saturation voltage of 0.17 V. |
| xmd (tail diode) | 24 µm / 0.5 µm | one unit of the tails |
| xmsp_p, xmsn_p (series PMOS) | 8 µm / 0.13 µm | with the NMOS about 600 Ω at 0.8 V, a pole near 5 GHz with the gate |
| xmsp_n, xmsn_n (series NMOS) | 4 µm / 0.13 µm | helps on the low side of the swing, where the PMOS is weakest |
| xmtp_p, xmtp_n, xmtn_p, xmtn_n (ties to vtt) | 2 µm / 0.13 µm | hold the gates at DC during calibration, small to keep gate capacitance low |
| xmcalp, xmcaln (cal inverter) | 1 µm, 0.5 µm / 0.13 µm | drives four switch gates |

Wire loads of 10 fF are placed on the gates, the sources and the outputs. The outputs get another 30 fF each in the testbench for the route to the slicers.

## Figures

The figures come from `signoff sim signoff/gauro.toml eye --corner C` on the schematic, one run at each corner. Gain is (outp − outn) / (inp − inn), from the CTLE's input pins, with the eight slicers as the load and their clocks held low.

| Figure | typ | slow | fast |
|---|---|---|---|
| DC gain | −0.02 dB | −0.73 dB | 0.49 dB |
| peaking, 1 GHz over DC | 7.2 dB | 6.6 dB | 7.2 dB |
| output common mode | 0.81 V | 0.80 V | 0.83 V |
| supply power | 1.99 mW | 1.48 mW | 2.59 mW |
| fitted A0 | 0.986 | 0.909 | 1.044 |
| fitted zero | 231 MHz | 193 MHz | 283 MHz |
| fitted poles | 1018 and 1019 MHz | 741 and 915 MHz | 1281 and 1289 MHz |
| largest error of the fit, 10 MHz to 4 GHz | 0.34 dB | 0.30 dB | 0.37 dB |

With cal high, the gain from the pads to the output stays below −99 dB at 1 GHz at each corner, and both gates sit at vtt (a hand AC run with the bench's loads and cal driven from an ideal level).

The fit is A0 (1 + s/ωz) / ((1 + s/ωp1)(1 + s/ωp2)) with real poles. A free fit returns a complex pair because the degeneration pole and the output pole lie close together, so the bench searches real zero and pole frequencies on a logarithmic grid against the magnitude. These are the parameters that the link model reads.

## Eye bench

The eye bench (`benches/eye_bench.py`, bench eye) sends PRBS7 from the bench transmitter (`tools/tx_gen.py`) over the package trace (`channel/package_trace.sp`) into rx_term and the CTLE. Both aggressor pairs of the trace are driven with PRBS15, each from the random state that the transmitter draws for seed 1, and their far ends are terminated in 50 Ω to 0.8 V. The bench places each aggressor's edges at a set phase after the victim's, in fractions of a UI, in place of the random phase that the transmitter draws. The three pairs of the trace have equal delay, so the phases hold at the receiver too. The transmitter gives 1.6 V open circuit (800 mVppd into 100 Ω) from 50 Ω a side, with 60 ps edges and 0.05 UIpp of duty-cycle distortion. Random jitter is left out because the row is the deterministic eye and the link model adds the 0.018 UI rms itself. The transmitter's lines are written as behavioural sources (`pwl(time, ...)`), whose corners set no breakpoints.

The CTLE is loaded by the eight slicers. Each is clocked at 500 MHz through a kit buffer (sg13g2_buf_4) from a phase one eighth of a period after the previous one, so their kickback is on the CTLE output, and each q and qb drives a kit inverter as the next stage. The cal input and the trim code 32 come from kit tie cells through sg13g2_buf_1. The bias block feeds the CTLE, and its iref output sinks from a PMOS diode that stands in for the idac.

The transient covers 136 bits at 2 GBd. The first 8 UI are left out, so the eye is judged over 128 bits (printed as eye_bits), which holds every 7-bit pattern of PRBS7. The eye measurement (`tools/eye.py`) folds the differential waveform at the bit period on 128 phases a UI (3.9 ps apart), finds the latency and eye centre from the bits sent, and gives the width as the open fraction of a UI at 0 V and the height as the smallest one minus the largest zero at the best phase.

Both runs go through `tools/spice_run.py`, and every printed figure comes from the files they leave in the run folder (`figures` in the bench): the operating point in ac.log, the AC table ac.txt, and for each seed the wave table and the bits file. The wave table is read by its column names, so the eye is taken at v(outp) − v(outn) and the pads' eye at v(inp) − v(inn), and the unit interval is read back from the bits file, so a transmitter at another rate fails the run. The worst width and the worst height are taken over the seeds separately. The unit tests run `figures` on made-up run folders with a known eye at each node.

The aggressor phases and the victim's pattern are set by options or by parameters. `signoff sim` passes no options to a command bench, so the make targets set parameters with `--at NAME=VALUE`, which reach the bench as SIGNOFF_NAME. An option wins over a parameter. The bench prints what it ran as aggressor1_phase_ui, aggressor2_phase_ui, prbs_order and first_bit.

| Option | Parameter | Default | Meaning |
|---|---|---|---|
| --aggressor-phases A,B | aggressor1_phase, aggressor2_phase | 0,0.25 | phase of each aggressor's edges after the victim's, 0 to 1 UI |
| --pattern prbs7 or prbs15 | prbs (7 or 15) | prbs7 | victim pattern |
| --bits N | eye_bits | 136 | bits sent, of which the first 8 are not judged |
| --first-bit K | first_bit | 0 | bit of the victim's sequence from the all-ones state that is sent first |

### Aggressor phases and PRBS15

CI runs seed 1 with aggressor 1 at 0 UI and aggressor 2 at 0.25 UI, the pair that `make -j3 eye-phases` (mk/eye.mk) found worst at the slow corner. That target runs the bench at every pair of 0, 0.25, 0.5 and 0.75 UI, 16 runs. The whole grid is run rather than each aggressor's four phases with the other held, because both crosstalk waveforms add at the CTLE input and the eye is a minimum over bits, so the worst pair need not combine each aggressor's own worst phase. The worst pair is the run with the smallest margin over the eye rows, the lesser of its width over 0.40 UI and its height over 90 mV, and ties go to the narrower, then the lower eye. `tools/eye_phases_table.py` reads the captures into doc/eye_phases.md and fails when a run failed or when the bench's default is not the worst pair. Over the 16 pairs the width spans 0.805 to 0.828 UI and the height 574 to 610 mV, and every run holds both rows. The widths differ by at most three phase steps of the measurement, and 0 and 0 UI gives the same width as the worst pair with a larger height. The sweep ran three runs at a time, with 5-minute load averages of 3.6 to 5.3 on eight cores, and the PRBS15 runs one at a time at 2.2 to 4.2.

The trace's pulse response has a tail of about 10 UI, longer than the 7-bit patterns of PRBS7, so `make eye-prbs15` sends PRBS15 at the default phases. Every 10-bit pattern appears within bits 0 to 5499 of PRBS15 from the all-ones state. One run of all of them would take about 70 CPU minutes at slow, beyond the bench's 30-minute time-out in `signoff/gauro.toml`, so the target sends bits 0 to 5589 in six runs of 940 bits, each starting 930 bits after the one before, so that every judged bit is judged in some run with the 10 bits before it sent. On the schematic the PRBS15 eye at the CTLE output is 0.781 UI wide and 547 mV high, the worst over the six runs (5592 bits judged, 4299 CPU s in all, 613 to 786 s a run). That is three phase steps (0.023 UI) narrower and 47 mV lower than the PRBS7 eye at the same phases, and still far above the rows.

Runs of `signoff sim signoff/gauro.toml eye --corner C` on the schematic, at the default phases, on the working tree of commit 9a10674 with the changes that carry this bench:

| Figure | Limit at slow | typ | slow | fast |
|---|---|---|---|---|
| width_ui, CTLE output | at least 0.40 UI | 0.844 UI | 0.805 UI | 0.875 UI |
| height_mv, CTLE output | at least 90 mV | 598 mV | 594 mV | 588 mV |
| input_width_ui, pads | | 0.828 UI | 0.828 UI | 0.836 UI |
| input_height_mv, pads | | 404 mV | 419 mV | 389 mV |
| cpu_s, ngspice runs | | 99 s | 92 s | 100 s |
| CPU of the whole command, budget 300 s | | 102 s | 95 s | 102 s |

The three runs were made one after another on a machine of eight cores, whose 15-minute load average was 1.2 just after the last. The slow run gives exactly the figures of the worst pair of the sweep.

The plot eye_ctle.png in doc/plots shows the slow run. It is made by `make plots`, which reruns the bench at the slow corner, or from a finished run by `python3 tools/plot_eye.py --folder build/signoff/gauro.sim.eye/spec/eye/slow`.
