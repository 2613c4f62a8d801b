# Bench channel and transmitter

## Package trace

The bench channel is the project's own model of a coupled trace on an organic package. Six lines run side by side at nearly one pitch in a homogeneous build-up dielectric, in the order a1p, a1n, vp, vn, a2p, a2n, so the victim pair sits between aggressor pair 1 and aggressor pair 2. The trace is 40 mm long and is modelled as a ladder of 32 symmetric sections (half the shunt elements at each end of a section).

Each line of a section carries its DC resistance and external inductance in series with five R-L cells in parallel (one resistor across one inductor each). The cells follow the internal impedance R_dc·sqrt(1 + jf/f0) − R_dc, which rises as k·sqrt(f)·(1 + j) at high frequency and keeps a finite internal inductance at low frequency. Dielectric loss is carried by two series R-C branches from every node to the reference, fitted to a conductance of ωC·tan δ from 0.1 to 12 GHz. Neighbouring lines are coupled by mutual inductance (K elements) and by capacitors between them. Because the dielectric is homogeneous, the inductive and capacitive coupling coefficients are equal. Coupling beyond the nearest neighbour is left out. No transmission-line element (LTRA, TXL, CPL) is used.

| Quantity | Value |
|---|---|
| length, sections | 40 mm, 32 |
| DC resistance | 400 Ω/m a line |
| skin coefficient k | 0.0520 Ω/m/√Hz, fitted by cells at 0.06, 0.35, 2, 10 and 50 GHz |
| external inductance, capacitance | 236 nH/m, 165 pF/m a line (30.2 Ω odd mode without loss) |
| loss tangent | 0.02, branches at 0.6 and 9 GHz |
| coupling inside a pair | 0.20 |
| coupling between neighbouring pairs | 0.182 |
| odd-mode impedance magnitude | 50 Ω at 1 GHz, 78 Ω at 100 MHz, 40 Ω at 5 GHz |
| group delay, victim pair | 333 ps at 1 GHz |

The generator `channel/gen_channel.py` writes `channel/package_trace.sp`. It evaluates the same ladder in Python (ABCD matrices of the six lines, 50 Ω at every port) and sets three values by iteration: the skin coefficient for 6.15 dB of differential loss at 1 GHz, the neighbour coupling for −30 dB of far-end crosstalk, and the external impedance for an odd-mode impedance of 50 Ω at 1 GHz. With `--check` it only compares the file with what it would write and fails if they differ. With `--accuracy` it prints the ladder against 400 sections of the exact skin impedance.

| Frequency | Sdd21, ladder | Sdd21, exact skin, 400 sections | Phase error |
|---|---|---|---|
| 1 GHz | −6.15 dB | −6.17 dB | 0.2° |
| 2 GHz | −9.76 dB | −9.68 dB | −0.3° |
| 5 GHz | −17.52 dB | −17.38 dB | −0.9° |
| 10 GHz | −28.26 dB | −26.76 dB | −15.7° |

These are Python evaluations of the channel model, not ngspice runs. The ladder holds 0.2 dB to 5 GHz and 1.5 dB at 10 GHz. Above about 15 GHz, where the trace is already more than 40 dB down, the sections' cut-off takes over. The single-bit response of the ladder (the bit of the channel bench, by FFT) stays within 0.32% of its peak from that of the reference.

### Ports

| Port | Meaning |
|---|---|
| vp_in vn_in | victim pair, near end |
| a1p_in a1n_in | aggressor pair 1, near end |
| a2p_in a2n_in | aggressor pair 2, near end |
| vp_out vn_out a1p_out a1n_out a2p_out a2n_out | far ends, same order |
| ref | reference of every shunt element |

### Transient cost

The subcircuit holds 2913 unknowns. Driven by the bench transmitter with all three pairs active and only the far-end nodes saved, it takes about 1.4 s of CPU for each simulated nanosecond at 1 ps steps (6 ns took 8.5 s in a hand run of ngspice 45 with KLU). In a lane that runs at the same steps this adds about 0.7 s for each bit at 2 GBd.

## Channel bench

The channel bench (`benches/channel.sp`) drives one copy of the trace through 50 Ω on each line and loads each far end with 50 Ω. Three AC sweeps from 0 to 40 GHz in 10 MHz steps drive the victim pair, then aggressor pair 1, then aggressor pair 2, each with ±1 V open circuit, so the far-end differential voltage is the mixed-mode transmission. A transient run sends a single one of 500 ps after a run of zeros on the victim pair (1.6 Vppd open circuit, 60 ps edges from 20 to 80%). `benches/channel_post.py` reads the wrdata files and prints the figures, and it prints as `cpu_s` the analysis time that ngspice reports at the end of the run's log. The pulse reference is the inverse FFT of the AC S21 times the spectrum of the same source waveform, halved for the matched source and load. The error is the largest difference over the 10 ns transient, in percent of the reference peak.

| Figure | Limit | Channel model, typical |
|---|---|---|
| loss_1ghz_db | 6.0 to 6.3 dB | 6.150 |
| fext_1ghz_db, aggressor pair 1 | −32 to −28 dB | −30.000 |
| fext_1ghz_db, aggressor pair 2 | −32 to −28 dB | −30.000 |
| pulse_fft_error_pct | at most 5% | 0.004 |

The figures come from `signoff sim signoff/gauro.toml channel --corner typ`, which takes about 90 s. The channel is passive, so the bench runs at the typical corner only. The two aggressor pairs are mirror images about the victim, so their crosstalk figures are equal. The single-bit response rises 0.554 V above its start (69% of the 0.8 V step that a matched load would see) and peaks 0.77 ns after the bit starts. The DC transmission is 0.862. The plots in doc/plots (channel_loss.png, channel_pulse.png) are made by `make plots`, which reruns the bench.

## Bench transmitter

`tools/tx_gen.py` writes an ngspice include with one PWL source for each of the six lines and a text file of the victim bits. Other benches import it (`generate`, `write_include`, `write_bits`) or call it from the command line. Every random draw comes from the seed, so a seed always gives the same files.

| Parameter | Default | Option |
|---|---|---|
| rate | 2.0 GBd (2.4 GBd for the stretch lane) | --rate |
| far-end offset | 0 ppm, positive is faster | --ppm |
| bits | 400 | --bits |
| seed | 1 | --seed |
| victim pattern | prbs7 (prbs9, prbs15, prbs23, prbs31 also) | --pattern |
| start of the first UI | 1 ns | --delay |
| amplitude | 1.6 Vppd open circuit, 800 mVppd into 100 Ω | --amplitude |
| common mode | 0.80 V | --common-mode |
| edges | 60 ps from 20 to 80% (linear, 100 ps full ramp) | --edge |
| duty-cycle distortion | 0.05 UIpp | --dcd |
| random jitter | 0.018 UI rms on every edge | --rj |

The victim sends PRBS7 (x^7 + x^6 + 1, so b[k] = b[k−7] xor b[k−6]) from the all-ones state, which starts with six zeros. The other victim patterns also start from the all-ones state. Each aggressor pair sends PRBS15 (x^15 + x^14 + 1) from its own random state, offset by its own random fraction of a UI. With `--quiet-aggressors` both aggressor pairs hold the common mode. The generators and a self-synchronising checker are in `tools/prbs.py`.

The UI is 1/(rate·(1 + ppm·10⁻⁶)). The line holds the first bit from time zero, and bit n starts at delay + n·UI. A transition crosses zero at that boundary, moved by the duty-cycle distortion (rising edges 0.025 UI late and falling edges 0.025 UI early, so ones are 0.05 UI short) and by a Gaussian draw of the random jitter.

The include holds, for each line, the source `v<prefix>_<line>` from node `<prefix>_<line>_oc` to ground and a plain 50 Ω bench resistor `r<prefix>_<line>` to the line's node. The nodes default to the channel's near-end ports (vp_in vn_in a1p_in a1n_in a2p_in a2n_in) and can be renamed with `--nodes`. With `--no-source-resistors` the sources drive the nodes directly and the caller must add the 50 Ω. The bit file lists, one bit a line, the index, the nominal start of its UI in seconds and the bit.

```
python3 tools/tx_gen.py --rate 2g --ppm 300 --bits 400 --seed 1 --delay 2n --out tx.inc --bits-out tx_bits.txt
```
