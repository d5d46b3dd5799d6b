# Ideal-switch bench

The ideal-switch bench reproduces the conversion factor (2/π)·gm·RD of a commutated mixer ("LNAs and Mixers", section 5.7, Fig. 5.17 and Fig. 5.18) before any transistor is sized. An ideal transconductor drives ideal switches, commutated by a square LO, into equal loads RD. For gm·RD = 1 the differential IF must be 20·log10(2/π) = −3.92 dB below the RF amplitude, and the bench must read that within 0.02 dB. The same bench is the hand calculation against which the DFT code (`mouse_tuner/spectrum.py`) is checked.

## Circuit

We build both forms of section 5.7 from the templates `ideal_switch_double.sp.j2` and `ideal_switch_single.sp.j2`. The decks are committed as `benches/ideal_switch_double.sp` and `benches/ideal_switch_single.sp` for gm·RD = 1.

- The doubly balanced form (Fig. 5.18) has an RF pair with branch currents I0 + gm·v_rf/2 and I0 − gm·v_rf/2, steered by the quad B3 to B6. The differential IF, v(if_p) − v(if_n), is gm·RD·v_rf·sgn(LO), whose 2 MHz component is (2/π)·gm·RD times the RF amplitude. The bias I0 reaches both loads in every LO state and cancels.
- The single-balanced form (Fig. 5.17) has one transconductor, I0 + gm·v_rf, steered by B1 and B2. Its IF also holds I0·RD·sgn(LO), which leaves an LO component of (4/π)·I0·RD at 913 MHz.

The switches are behavioural current sources (B elements), not voltage-controlled switches (S elements). Each source passes its branch current times (1 + v(lo))/2 or (1 − v(lo))/2, so a branch keeps its whole current through the LO edge and the result does not depend on an on-resistance, an off-resistance or a threshold. A pair of S switches fed by a current source leaves that source open while both are off, or divides its current while both are on. The LO source is the switching function itself, a trapezoid from −1 to 1, so the only loss of the edge is the known factor sinc(π·f_LO·t_edge).

| Quantity | Value |
| --- | --- |
| RF tone | 915 MHz, 10 mV |
| LO | 913 MHz trapezoid, −1 to 1, 5 ps edges |
| IF | 2 MHz |
| RD | 1 kΩ to a 1.2 V supply |
| gm | gm·RD / RD (1 mS at gm·RD = 1) |
| I0 | 100 µA per transconductor branch |
| Settling time | 0.2 µs |
| Window | 1 µs, 100 000 samples of 10 ps |
| Step bound | 1 ps |

## Measurement

Each deck runs `tran 10p 1.2u 200n 1p`, then `linearize` and `wrdata` of v(rf) and the differential IF, with one thread. ngspice runs in batch in its own folder under `build/ideal_switch/`. The DFT reads single bins over 0.2 µs to 1.2 µs with no window function: the RF at 915 MHz, the IF at 2 MHz and the LO at 913 MHz. Every tone lies on a 1 MHz grid, so the window holds a whole number of periods of each. The DFT refuses a window that does not, and a window off the sample grid.

The switching gain is the IF amplitude over the measured RF amplitude. A failed ngspice run, an error line in its log, a missing waveform or a missing `samples` value stops the bench with an error.

The 5 ps edge scales the LO fundamental by sinc(π·913 MHz·5 ps), which is −0.0003 dB. Because the circuit has no memory, the step bound is the only other source of error, through the interpolation of `linearize`, and at 1 ps it adds −0.0002 dB. The bench therefore reads 0.0005 dB under (2/π)·gm·RD, 40 times less than the 0.02 dB limit.

## Results

The figures below come from `.venv/bin/mouse-tuner ideal-switch` and `.venv/bin/mouse-tuner ideal-switch --gm-rd 2` at commit cab6393.

| Figure | gm·RD = 1 | gm·RD = 2 | Hand calculation |
| --- | --- | --- | --- |
| RF amplitude (mV) | 10.0000 | 10.0000 | 10 |
| Switching gain, doubly balanced (dB) | −3.9229 | 2.0977 | 20·log10(2/π·gm·RD): −3.9224, 2.0982 |
| IF amplitude, doubly balanced (mV) | 6.3658 | 12.7317 | 6.3662, 12.7324 |
| LO at the IF, doubly balanced (dBc) | −202.7 | −220.8 | cancelled |
| Switching gain, single-balanced (dB) | −3.9229 | 2.0977 | −3.9224, 2.0982 |
| LO at the IF, single-balanced (mV) | 127.3196 | 127.3196 | (4/π)·I0·RD = 127.3240 |
| LO at the IF, single-balanced (dBc) | 26.0208 | 20.0002 | 20·log10(2·I0/(gm·A_rf)): 26.0206, 20.0000 |

With a 10 mV RF tone and gm·RD = 1, the single-balanced mixer leaves the LO at its IF output 26 dB above the IF, so an IF filter must remove it. The doubly balanced form cancels it, and its 913 MHz bin lies at the floor of double-precision arithmetic. The LO component of the single-balanced form sits 0.0003 dB under (4/π)·I0·RD, which is the edge factor.

Each deck takes about 8 s (doubly balanced) and 6 s (single-balanced) of one core, and the two forms together run in about 17 s.

## Limits

The bench leaves out every loss of a real quad, such as switching by a sine at the gate, the RF current lost into the quad's source node and the coupling divider at the pair's gate. Those losses are left to the sizer's model. The bench runs outside signoff.

The tests (`tests/test_ideal_switch.py`, marked `ngspice`) check the −3.92 dB within 0.02 dB, the 6.02 dB step for gm·RD = 2, the single-balanced LO component against (4/π)·I0·RD within 0.002 dB, the doubly balanced LO bin below −100 dBc, and a failed run, a missing waveform and a missing printed value.
