Design review
=============

The design review examined the architecture once, before any design work. Each of its three
parts hunted one kind of fault, with stand-in circuits simulated at the architecture's
numbers. No row of the specification was eased for any fix. Where the part that covers a row
is not built yet, the row names it, and an own:review row stands open in signoff/pending
until it exists.

.. list-table::
   :header-rows: 1
   :widths: 6 36 10 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Core sized from gm/ID tables at one VDS: Vx - Vy = +2.5 mV at tt, 27 C, against the
       2 mV row, because MN2 runs near 2.3 V and MN4 near 0.6 V
     - major
     - Tables with VDS and finger-width axes; the sizing script trims the PMOS followers by
       simulation to below 0.3 mV
     - tests/sizing.test, sizing-trimmed-offset (the trimmed core at Vx - Vy = -0.0147 mV
       in a fresh run, done); the fault follower_l_doubled, caught by spec:offset_typical on
       the schematic at 17.5 mV on the revised sizes (done); spec:offset_typical after
       extraction, where the fault builds both views, passes lvs and gives 16.8 mV (done)
   * - DR2
     - The Z-mirror cut by 5 % could not be drawn, since the mirror generator took one W
     - major
     - Separate reference and output widths in the mirror generator and the sizes file
     - mirror.tcl takes wref and wout, and mr_n_0p95 and mr_p_0p95 are drawn and measured
       (done; the nmos cell moves its current by only 2.8 % to 4.5 %); fault z_mirror_w_cut,
       which failed spec:iz_ix_gain at 0.973 before the revision and gives 0.9917 on the
       degenerated mirrors of the revision and 0.9922 after extraction, so it is no longer
       caught and stands open in signoff/pending; the array draws the cut output on its
       channel centre line and lvs passes (done)
   * - DR3
     - The start-up bench could not fail: a threshold from the deck's own operating point can
       be 0 A, and the reference starts from leakage without its start-up circuit
     - critical
     - Threshold from the design current in the sizes file after 200 us, three ramps, and a
       loop-break sweep that must find one equilibrium
     - spec:startup at every corner after extraction and the fault startup_removed, caught
       with two equilibria at ten corners (done); the design current of each corner comes from
       the sizing run, and the flat extracted cell has no loop to break, so the equilibria are
       counted from starts at full supply (The CCII+ conveyor, Bias)
   * - DR4
     - A range edge outside the vxvy sweep voids the whole run, with the gain and offset
       rows
     - major
     - The range moves to its own bench, vyrange, swept 0.6 V to 2.7 V, with its measures in
       may_fail
     - the vyrange bench, swept 0.6 V to 2.7 V with its edges and span in may_fail, and the
       stretch row input_range at every corner on the schematic (done); a shortened sweep
       that loses an edge keeps the other figures of vyrange, ixrange and zrange
       (tests/benches.test, done)
   * - DR5
     - Headroom judged at ss, -40 C, where the reference current is highest at ss, 125 C with
       rppd at bcs
     - minor
     - Headroom judged at each corner's own current; ss and sf at 125 C with rppd at bcs added
       to the crossings
     - the sizing run's operating point at every corner and at ss and sf, 125 C with rppd at
       bcs (Sizing of the conveyor, Operating point at every corner, done); the crossing study
       and vyrange at every corner (not built yet)
   * - DR6
     - The planned nullor check cannot see Rx, and magnitudes would pass a CCII-
     - major
     - A nullor bench with 10 kOhm into X and 100 kOhm on Z; gains printed as signed real
       parts, Iz as the current into Z, the supply current as a positive number
     - signed gain_1k in the vxvy and izix benches and a positive idd in the supply bench
       (done, spec:iz_ix_gain reads +1.0001 at worst); the nullor bench and
       analysis/nullor.tcl at every corner, with tests against a hand-solved case and a
       conveyor of the wrong sense (tests/nullor.test, done)
   * - DR7
     - An exact centroid in one row is impossible for an odd number of fingers a side, or for
       1:N with N odd
     - minor
     - Even fingers a side for the pair, two-dimensional patterns otherwise; the generators
       refuse what they cannot centre
     - tests/primitives.test and tests/mirror.test (the refusals of the pair and the mirror,
       done); the structure check at the drawing grid on the regression set (Structure check,
       Results on the regression set, done)
   * - DR8
     - Amplifier gain from 96.4 V/V to 103.7 V/V against 98 to 102, from the spread of Rx/R_B
       and the fall of Rz at the hot fast corner
     - major (stretch)
     - Gain budgeted at every corner with that corner's Rz; Rz of 90 MOhm or more at tt;
       longer or regulated Z cascodes
     - stretch row inamp_gain at every corner, rz_1k from the nullor bench (not built yet)
   * - DR9
     - Amplifier CMRR: sigma(a1 - a2) = 5.2e-5 and 2 of 30 samples under 80 dB
     - major (stretch)
     - Budget sigma(a1 - a2) below 3e-5: cascoded bias sources, longer core, common-centroid
       cores, pre-layout Monte Carlo
     - stretch row inamp_cmrr and the recorded pre-layout Monte Carlo (not built yet)

Second review
-------------

A second reading of the architecture and the specification raised two cases on the
instrumentation amplifier, which is not built yet. Both hold for the architecture on a hand
calculation, so each becomes a rule in doc/inamp.md and an open row in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 36 10 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2.1
     - With no input, Z carries I_Q times the difference of the two mirror ratios. Ratios of
       1.02 and 0.98 give a gain of 1.00 and 0.8 uA, or 0.72 V across R2 = 0.9 MOhm. Nothing
       budgets or measures this output offset
     - major
     - Budget the output DC from the mirror difference and the input offset; print Iz at
       Ix = 0 and both output voltages in Monte Carlo, with room left for the signal swing
     - iz_offset in the izix bench (done); the amplifier's output DC budget and its
       zero-input Monte Carlo, own:review:z_offset_current (not built yet)
   * - R2.2
     - OUTP and OUTN are the bare 0.9 MOhm Z nodes. A 10 MOhm load on each output drops the
       gain from 100 to about 92 V/V, and no load is specified or simulated
     - major
     - Minimum load resistance and maximum load capacitance in the port table, the gain bench
       run with that load, and a buffer if the next stage needs more
     - own:review:output_load (not built yet)

Third review
------------

The conveyor's first schematic was measured with a separate set of ngspice decks, and the
architecture then gained targets for noise, supply rejection and bias margins. A third
reading, with no part in writing those sections, broke them with cases on the committed
schematic. The sections were fixed as below, and no row was eased. Each row stands open in
signoff/pending as an own:review row until its covering test exists.

.. list-table::
   :header-rows: 1
   :widths: 6 36 10 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3.1
     - The noise row was referred from Y to X with X open, which cannot see the Z mirrors'
       current noise. Two conveyors wired as the amplifier (R1 = 15 kOhm, R2 = 0.9 MOhm) give
       16.7 uVrms from 0.5 Hz to 150 Hz against 12.95 uVrms from the two Y-referred figures,
       the mirrors adding about 56 uV2 a conveyor. Four times the mirror area takes the
       current bandwidth at ss_125 to 2.4 MHz
     - critical
     - noise_band_ecg is held on the conveyor in its amplifier half circuit (X through R1/2,
       Z into R2); the mirrors' current noise is cut by degeneration, gm/ID or I_Q, not by
       area
     - vn_half of the noise bench and the own stretch row noise_band_ecg at every corner
       (done, 14.64 uVrms at tt_27 before the revision and 6.33 uVrms after, missed); the
       conveyor revision (done, The CCII+ conveyor, Noise)
   * - R3.2
     - The noise band started at 0.5 Hz while the system noise test of IEC 60601-2-25
       (Particular requirements for electrocardiographs) starts at 0.05 Hz, which gives 1.20
       times more noise at every corner (amplifier 20.6 uVrms against 16.7 uVrms)
     - major
     - vn_half integrates from 0.05 Hz to 150 Hz
     - the noise bench (done)
   * - R3.3
     - Area on the NMOS alone cannot meet the noise row. The worst corners are 1.21 times
       tt_27, and the PMOS alone give 8.35 uV2 at tt_27 against about 4.8 uV2 for the whole
       Y-referred part
     - major
     - Every device is budgeted at its worst corner; the PMOS core and bias devices get area
       or a lower gm/ID too
     - the per-device budget of vn_half at tt_27 and at the worst corner
       (analysis/noise_budget.tcl, done for the first schematic and for the revision)
   * - R3.4
     - The supply path was put on MN6 and on MP1's drain. Cleaning MN2's drain alone gives
       49 dB to 53 dB, and DP, which follows VDD through the PMOS mirror's diode, feeds MN4's
       drain. A cascode on MP1's drain does nothing, because that drain goes to VSS
     - major
     - Drain cascodes on MN2 and MN4 (MP3 for symmetry), biased from a reference that does
       not follow VDD
     - the psrr bench and the own stretch row psrr_50 at every corner (done, 42.4 dB to
       45.0 dB before the revision, missed); the conveyor revision with the drain cascode
       MN2C and the degenerated mirrors (done, 64.0 dB to 67.9 dB, met)
   * - R3.5
     - zrange judged Iz/Ix within 1 % into a held Z, whose edges (0.31 V to 3.02 V at tt_27)
       have Rz near 0.4 MOhm, below R2. vyrange could be read as the DC ratio, whose edges
       the offset sets
     - major
     - The zrange edges also fall where Rz drops below 90 MOhm (0.66 V to 2.46 V at tt_27);
       vyrange judges the incremental gain
     - the zrange bench (edges 0.659 V and 2.464 V at tt_27, set by Rz) and the vyrange
       bench on the incremental gain, at every corner on the schematic (done)

Fourth review
-------------

After the conveyor's benches were measured, the architecture gained the class-AB range
bounds, supply into Z, the datasheet on both netlists, the step bench, the behavioural model
and the amplifier's benches and hand checks. A fourth reading set these against the
architecture and the measured figures and found five faults, each checked against the tt,
27 C figures. The architecture was fixed for each, and no row was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 36 10 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4.1
     - The amplifier's hand gain 2 R2/(R1 + Rx1 + Rx2) times RL/(R2 + RL) leaves out the
       Vx/Vy gain (0.9875) and Rz, so it reads 1.5 % high against a 0.5 % window. Adding two
       conveyors' noise linearly expects 29.3 uVrms where the amplifier gives 20.7 uVrms
     - major
     - Gain a beta 2 (R2 // Rz // RL)/(R1 + Rx1 + Rx2) with every figure from one run; noise
       added as a root sum of squares
     - the amplifier's gain check and noise comparison (not built yet)
   * - R4.2
     - Class-AB bounds of -100 uA and +100 uA leave too little room for the revision's drain
       cascodes and mirror degeneration, so a correct revision would fail them
     - major
     - Bounds of -50 uA and +50 uA, several times the quiescent current; the MN10-doubled
       fault must still fail them, and MPC doubled is caught by the 0.1 V margin floor
     - ix_low and ix_high with these bounds at every corner (done, own stretch rows, missed
       after extraction with -34.6 uA and +18.8 uA at ss_m40, R5.1); the margin check with
       the MPB fault (done, make margins and the fault mpb_doubled). The MN10 fault is not
       added: it drops ix_high to 17.1 uA at ff_125, but sign-off judges no stretch row, so
       a fault aimed at one has nothing to fail. MPC doubled keeps 0.133 V of margin on MP7
       and MP8 at ss_m40 in the revision, so the margin check does not catch it. Both stand
       in own:review:R4.2
   * - R4.3
     - Corner and supply came from three places (a bench's interactive block, sign-off's
       corner, the datasheet's variables). A block that leaked into the sign-off decks would
       run every corner at tt and 3.3 V, and a comparison made only at tt_27 cannot see it
     - major
     - One netlisting switch leaves the interactive block out of sign-off's decks and the
       datasheet's netlists; a test wants one corner, temperature and supply in each deck;
       the comparisons also run at the greatest-current corner and at 3.0 V
     - tests/decks.test: no model library, temperature or supply in any committed deck,
       exactly one of each in every interactive netlist, and every bench run from xschem's
       netlist against sign-off at tt_27 (done); analysis/cace_results.tcl holds every
       netlist CACE simulated to one model section, temperature and supply, those of the
       run's conditions (done); analysis/cace_compare.tcl compares the datasheet with
       sign-off at tt_27, ff_125 and tt_27 at 3.0 V in `make datasheet`, and its tests fail
       an ff_125 column that holds the tt_27 figures, Rx doubled and Iz/Ix of the wrong
       sense (done)
   * - R4.4
     - A soft limit in the behavioural model leaves the 1 % window at a tenth of its limit,
       and noise only at Y misses the Z mirrors' share of vn_half
     - major
     - Limits flat inside the measured edges with a short knee; a current-noise source at Z
       fitted to vn_half
     - the model comparison, with vn_half among its rows (not built yet)
   * - R4.5
     - A 100 mV step on Y exceeds the input followers' linear range and slews, so its edge
       cannot be held to 0.35 over the bandwidth, and bw was measured without the step's
       10 kOhm load
     - major
     - Small steps of 10 mV on Y and 0.1 I_Q into X, bw measured under the same load; large
       steps reported as slew figures
     - the step bench and its rise-time comparison (not built yet)

Review of the revision
----------------------

The conveyor revision changed the topology (drain cascode on MN2, degeneration of every bias
source and of the Z mirrors, cascode bias from slices of the cascodes, k = 1.5). A fresh
reviewer, given only the specification and a description of the changed architecture with the
netlist, sizes and operating-point table, worked headroom, start-up, stability and range at
the worst corners with the sign-off benches and decks of its own, and reported six faults it
could show. No binding row fails in any of them. R5.4 was fixed in the revision, and the
others stand in signoff/pending or in the conveyor's open points.

.. list-table::
   :header-rows: 1
   :widths: 6 36 10 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R5.1
     - The X-current range misses the architecture's -50 uA and +50 uA. ixrange gives ix_high
       = 16.4 uA and ix_low = -33.0 uA at ss_m40, and below 50 uA either way at most corners.
       MN7 and MN8 fall under 0.1 V of margin from Ix = +3 uA, MP7 and MP8 from -7 uA
     - hurts users
     - A smaller drop across R7, R8, RN7 and RN8 or more VDS for the mirror devices; every
       step costs noise (The CCII+ conveyor, Noise, trade table), so the revision keeps
       0.12 V and lists the range
     - ix_low and ix_high at every corner with the bounds of R4.2 (done, missed);
       own:spec:ix_low and own:spec:ix_high
   * - R5.2
     - A current step of 0.1 I_Q into X with 1 pF on X overshoots Vx by 45.4 % at tt_27
       (49.1 % at ff_m40), against 25 %. |Zx| peaks at 2957 Ohm near 9.1 MHz against
       1853 Ohm at 1 kHz
     - hurts users
     - Raise the poles at A and B, which the large MN4 and MP3 load, by shorter output devices
       or more I_B
     - the step bench with its 25 % limit (not built yet, R4.5); the conveyor's open points
   * - R5.3
     - vn_half of 6.47 uVrms at tt_27 and 7.80 uVrms at ff_125 against 3.2 uVrms
     - hurts users
     - Cut the largest shares of the budget at ff_125
     - noise_band_ecg at every corner (done, 7.59 uVrms at ff_125 after R5.4, missed)
   * - R5.4
     - MNR1's 0.3 V of degeneration subtracted from R_B in the beta multiplier and left the
       loop 22 % of R_B. At ss_m40 ngspice's operating point (transient fallback, I_REF =
       3.68 uA) was not the equilibrium (3.84 uA), and rx_slope fell 19.7 % short of rx_1k
     - hurts users
     - NMOS bias degeneration cut to 0.12 V (RNR1, R6, RNB); every corner of the rx bench
       converges without homotopy
     - analysis/rx_slope.tcl in make test, within 0.5 % at every corner (done, worst
       -0.0036 %)
   * - R5.5
     - psrr_vss_50 is 58.1 dB at sf_125 and under 60 dB at 14 of 15 corners; psrr_50 holds
       VDD only
     - hurts users
     - Trace the VSS path through VBN into MN6 and through the NMOS Z mirror
     - psrr_vss_50 at every corner (done, measured without a bound, 57.8 dB to 59.2 dB
       after R5.4); the conveyor's open points
   * - R5.6
     - At ss_125_bcs MN6 and MP3 keep less than 0.1 V for Vy at or below 1.36 V and 1.32 V,
       and MP5 at or above 1.98 V, inside the 1 % gain range of 1.25 V to 2.11 V
     - cosmetic
     - The margin floor is held at Y = 1.65 V; the Vy range with 0.1 V of margin at that
       corner is 1.37 V to 1.97 V
     - make margins at Y = 1.65 V (done); vyrange at every corner (done)

The reviewer's figures for R5.1 to R5.3 are from the design before the fix of R5.4, whose
ranges and noise moved by a few percent (The CCII+ conveyor, Ranges and Noise). The reviewer
also found no fault in the start-up of the reference and of the cascode bias at 1 us, 10 us
and 1 ms ramps at ss_m40 and ff_125, in a 10 mV step on Y with 10 kOhm and 1 pF on X, and in
the Z range at both crossings.

