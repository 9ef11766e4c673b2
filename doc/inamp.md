# Current-mode instrumentation amplifier

The amplifier is not built yet. It will be two conveyors, U1 and U2, with the inputs on Y1 and Y2. The gain resistor R1 joins X1 and X2, so the signal current is (V1 - V2) / (R1 + Rx1 + Rx2). Z1 and Z2 drive R2 resistors returned to REF, and the differential gain is 2 R2 / (R1 + Rx1 + Rx2), with R1 near 15 kOhm and R2 near 0.9 MOhm. All three resistors come from one rppd unit array.

| Port | Function |
|---|---|
| VDD, VSS | supply |
| INP, INN | inputs, common mode near 1.65 V |
| OUTP, OUTN | differential output, the Z nodes |
| REF | return of the R2 resistors, 1.65 V from the user |

## Rules the design must keep

These rules come from the second review of the architecture (Design review, R2.1 and R2.2) and stand open in signoff/pending until the amplifier and its benches exist.

**Output offset.** With no input, each Z carries I_Q times the difference of its two mirror ratios, and the difference of the two conveyors' Vx - Vy offsets reaches each output multiplied by R2/(R1 + 2 Rx). At the sigma limits of iz_ix_sigma and offset_sigma (0.5 % on Iz/Ix, so about 0.7 % a mirror and 1.0 % for the difference of two, and 2 mV a conveyor, so 2.8 mV for the difference of two) this is 180 mV from the mirrors and 141 mV from the offsets at each output, 229 mV together as a root sum of squares. The figures take the budget's I_Q of 20 uA, R1 = 15 kOhm, R2 = 0.9 MOhm and Rx = 1522 Ohm (rx at tt_27 in the sign-off run of commit 717ebd0, `make test`). The conveyor's Z range leaves 0.74 V above mid-rail and 0.75 V below it at the tightest corners (The CCII+ conveyor, Ranges). The design budgets this output DC, and the amplifier's Monte Carlo prints Iz at Ix = 0 and both output voltages at zero input. Each sample must leave the output headroom minus the signal swing.

**Output load.** Each output is a bare R2 node. A load RL on it scales the gain by RL / (R2 + RL). With R2 = 0.9 MOhm, 10 MOhm (a 1 pF input sampled at 100 kS/s) takes a gain of 100 down to about 92 V/V, and 1 MOhm roughly halves it. The port table will give the minimum load resistance and the maximum load capacitance, and inamp_gain runs with that load. Holding the gain within 1 % needs RL of about 100 R2, near 90 MOhm, so a converter or filter input needs an output buffer.
