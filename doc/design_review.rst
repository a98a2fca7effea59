Design review
=============

The plan was reviewed against the specification before any circuit existed,
by reading and hand arithmetic, and a second reading of the plan and the
specification added four cases (S1 to S4). A review of the landed circuit,
read from the waveforms of a whole CI run, added C1 to C6, and drawing
integrator 1 added L1, and the model's first sweep added M1. A review of
the modulator that met every row of the specification added D1 to D7. Each
row gives the failing case,
its severity, the fix, and the test or run that covers it. "Now" marks a test
or run that exists in this tree; "later" marks one that is still on the
pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - OTA loops broken only in phi2. In phi1 the summing node is isolated
       and Cs2 loads x1, so the crossover rises about two to four times and
       OTA2 keeps only 36 to 45 degrees.
     - high
     - Loops broken in both phase states with the real switch network;
       fixed loads of 1 pF on x1 and 0.5 pF on x2.
     - Now: ota1 and ota2 benches print both states and the worse, at every
       corner. The modulator bench prints x1's excursion in phi1 after each
       chopper reversal and its overshoot past the settled value
       (x1_chop_kick_mv, x1_chop_overshoot_mv); the CI run of 941fc6d read
       kicks of 47 to 58 mV and overshoots of 0.10 to 0.23 mV (0.23 mV at
       ff_hot), so the phi1 loop does not ring.
   * - R2
     - Offset bench DAC pattern +1, +1, -1, -1 from an unknown x1 reads
       0.25 V/A as offset (440 to 494 uV at 55 dB).
     - high
     - Reset x1 to zero, drive +1, -1, -1, +1, load x1 with Cs2.
     - Now: offset bench at ss_cold over 20 samples; known-answer tests on
       leaky-integrator traces at A = 562 reading 0 uV and 300 uV, and a test
       that the old pattern reads over 100 uV. A run with mismatch off read
       7.9 uV at tt (``signoff sim ... offset --corner tt --samples 0``, run
       once, not part of CI). On the extracted integrator 1 the same run read
       10.7 uV and the inverted pattern agreed within 1.5 uV (see C6 and the
       offset note). Later: both as checks of their own in CI.
   * - R3
     - Nothing reset the integrators, so both OTAs start railed and the
       headroom rows and the estimate's identity fail.
     - high
     - int_reset from the sequencer ties the summing nodes to vcmi and shorts
       the outputs while rst_n is low and for eight cycles after (two
       until the common-mode hold of D3 came in).
     - Now: modulator bench runs from reset at every corner with headroom over
       the whole waveform. The reset short of x1 and x2 first never closed
       (a bootstrapped switch held on from power-up) and is now a
       transmission gate. The bench's ``release=0.5`` moves the rise of
       rst_n into phi2; run once at tt on the extracted integrator 1 (commit
       0a811c0, ``--at release=0.5``), it met every modulator row (cb_error
       0.0051 %FS, x1_start 0.02 mV, int1 headroom 0.597 V). The sequencer
       bench releases rst_n at different phases of clk, in phi2 among them,
       and the Icarus reset test counts unknown outputs on the RTL and the
       gate netlist (rows sequencer_bench and sequencer_reset).
   * - R4
     - At ss_cold a transmission gate does not conduct from about 0.85 to
       1.05 V, where the input, vcmi and several switches sat.
     - high
     - PMOS-input OTAs with vcmi near 0.45 V, single-device switches at fixed
       levels, bootstrapped nfet_01v8_lvt switches wherever the level follows
       the signal or vcm.
     - Now: Ron sweep of every switch type at ss_cold and tt
       (``make ron-sweep``); cb_error at ss_cold.
   * - R5
     - The phi2 kick drives x1 within 0.23 to 0.29 V of a rail at ss_cold.
     - medium
     - 1 pF on x1, slew budgeted for the kick, headroom from the continuous
       waveform.
     - Now: int1_margin_v of the modulator bench at every corner, and the
       least drain-source voltage of OTA1's output cascodes from node
       voltages (casn_vds_min_v, casp_vsd_min_v). In the CI run of 941fc6d
       the NMOS cascodes sat at 0.115 V at the settled read at ss_hot,
       against a Vdsat of 0.128 V. XMnc1 of the cascode bias is now 0.5/2
       in place of 0.5/2.5, which lowers the fold nodes by 32 to 70 mV. In
       the CI run of b72b892 the NMOS cascodes keep at least 0.166 V at the
       settled reads at ss_hot (Vdsat 0.127 V) and 0.33 V or more at the
       other corners, and the PMOS cascodes at least 0.205 V (Vdsat
       0.156 V) (doc/notes/cascode_margin.md). Both still leave saturation
       for a few ns at the phi2 kick and the chopper reversal while the OTA
       slews, down to -0.038 V at ss_hot, and are back in it before the
       read. ``make sine-headroom`` runs the -6 dBFS sine over 1100 cycles
       at ss_cold; its run on 941fc6d kept x1 0.428 V and x2 0.557 V inside
       the rails, with x1 up to 0.626 V differential and the cascodes in
       saturation at the reads.
   * - R6
     - Noise taken as spot density over 20 kHz, three times too low in rms.
     - medium
     - OTA term integrated to ten times the crossover and divided by OSR.
     - Now: noise bench printing the OTA and kT/C terms; known-answer test of
       the integration on an RC network (kT/C within 5 %).
   * - R7
     - The modulator run time was a guess, and a slow run fails six rows.
     - medium
     - Time the modulator at ss_cold and set the bench time-out from it.
     - Now: ngspice rusage of the modulator at ss_cold and the whole CI wall
       time, in the design notes.
   * - S1
     - offset_uv was signed, so an offset of -1.5 mV passed a 500 uV maximum.
       model_agree_pct had the same hole.
     - high
     - offset_uv is the magnitude of (x1[32] - x1[0])/(32 a1);
       model_agree_pct will be the magnitude of the difference.
     - Now: offset known-answer test at -300 uV reads 300 uV. Later:
       model_agree_pct with the model.
   * - S2
     - The latch strobed as phi2 ends could change y while phi2d still drives
       the DAC, pulling charge from Ci1 through an off switch.
     - high
     - The comparator is strobed by the rise of phi1, and the clock generator
       raises phi1 only after phi2d has fallen.
     - Now: clockgen bench prints order_ns and the modulator bench prints
       dac_hold_ns at every corner, each a row of the project's own
       configuration. The offset bench, which drives y itself, first broke
       this order at ss_cold and read up to 800 uV from the glitch; it now
       moves y after phi1 rises.
   * - S3
     - CMFB switches on x1 and x2 carry the output swing and stop conducting
       in the ss_cold band, shifting the output common mode with the signal.
     - medium
     - Bootstrapped nfet_01v8_lvt switches on the output side of both SC
       CMFB networks.
     - Now: ota1 and ota2 benches print cm_shift_mv with the outputs held
       0.25 V a side off vcm, at every corner, a row of the project's own
       configuration.
   * - S4
     - A 10 us supply ramp can start a constant-gm reference whose start-up
       circuit is broken, through capacitive coupling.
     - medium
     - The bias bench adds a 10 ms ramp and a release from the forced
       zero-current state, and reports the ratio furthest from 1.
     - Now: bias bench at every corner.
   * - C1
     - The x1 common mode sat 0.20 to 0.26 V above vdd/2 at every corner, so
       at ss_cold the x1 reset gate sat in its dead band and reset left x1 at
       -59 mV.
     - high
     - The bootstrapped switch's plate pull-down now runs on the next phase,
       not on on_b, and OTA1's CMFB output switches take their bootstrap
       plate from the output again, so no charge leaves ctl each cycle.
       Nearly all the top current is under CMFB control, and the drawn OTA
       keeps clocks away from the CMFB nodes.
     - Now: rows int1_cm and int2_cm (at most 50 mV) and int1_start (at most
       5 mV) of the modulator bench at every corner; a mismatch row on the
       OTA output common mode. The first cycles after reset missed int1_cm
       at ff_hot (75.3 mV), because 16 cycles of reset did not let the CMFB
       settle from the operating point; with the power-up reset at 32
       cycles the CI run of 941fc6d read 6.5 to 32.5 mV.
   * - C2
     - x1 was read 1 ns before p2d rises, inside the kick that integrator 2's
       sampling switches leave when p1d falls, up to 28 mV off.
     - medium
     - x1 and y are read 1 ns before p1 falls, the value that Cs2 holds.
     - Now: test of the reader on a synthetic trace with a 30 mV kick after
       p1d falls, including on the last counted cycle.
   * - C3
     - The modulator bench ran at 91 % of its time-out on a slower machine,
       and the time-out was set in seconds.
     - medium
     - The bench prints its transient iteration and timepoint counts, and its
       time-out is twice the slowest run seen. Looser step control
       (trtol 10 and 15) was tried and rejected.
     - Now: tran_iterations and tran_timepoints at every corner; the solver
       check against gear and the two CI timings in the simulation-time note.
   * - C4
     - The noise estimate had 5 % of margin on the schematic, before any
       drawn summing-node capacitance.
     - medium
     - 2 pF of x1 load a side and sinks at L = 10 took it to 13.1 uVrms at
       ff_hot on the schematic.
     - Now: noise row on the extracted integrator 1, in the main
       configuration and in integrator 1's own.
   * - C5
     - y disagreed with the sign of x2 in a few cycles of the loop, which
       the comparator bench did not reproduce.
     - medium
     - The cause is the modulator bench's time step across the latch
       decision, not the comparator. The loop stays self-consistent, because
       the DAC uses the same y.
     - Now: the comparator bench runs a second comparator under the loop's
       conditions at every corner (row comparator_loop_decisions) and a third
       that finds its offset and hysteresis (row comparator_offset_mismatch,
       at most 20 mV over six samples at ss_cold). Later: the modulator
       bench's own step across the latch (signoff/pending).
   * - C6
     - Runs the review asked for were still missing: R1 overshoot, R2
       inverted pattern, R3 second release phase, R5 cascode margin and the
       -6 dBFS sine; the bootswitch over-voltage and the summing-node
       leakage at 125 C.
     - medium
     - Bootswitch: a second cascode in the gate discharge and a smaller
       plate pull-down. Leakage: the summing-node common mode is refreshed
       through Cs1 every phi2.
     - Now: the offset bench reruns a sample with the pattern inverted
       (``--at patterns=2``), run once on the extracted integrator 1 at tt
       without mismatch (10.7 uV, the two patterns within 1.5 uV); the
       modulator bench prints the summing-node common mode and its drift at
       every corner; the switch stress fixture of ``make ron-sweep`` at tt,
       ss_cold and ff_hot. R1 and R5 are now run by the modulator bench
       (see their rows). Later (signoff/pending): what stays of the
       bootswitch stress.
   * - L1
     - The first drawn capacitor array put 790 fF on each summing node, with
       167 fF between them and unequal cross-couplings to the other side.
     - medium
     - Top-plate tracks run only over units of their own net, a vss track
       separates s_p and s_n, and ota1 sits beside the array.
     - Now: the noise row on the extracted integrator 1; the modulator bench
       on the extracted netlist at every corner.
   * - M1
     - The model's characterisation at ss_hot read OTA1's swing, where its
       open-loop gain has fallen to a tenth, as 0.52 V differential, and the
       model clipped x1 there, so its peak SNDR was 71.6 dB at -20 dBFS.
     - high
     - The model holds each OTA's measured open-loop transfer as a table
       and solves the charge balance on it, so the leak grows near the end
       of the swing as in the circuit. OTA1's fold level is lower (R5),
       which raises its swing at ss_hot to 0.60 V.
     - Now: row model_sndr at every corner, 85.0 to 86.1 dB in the CI run
       of b72b892 (doc/notes/model.md), and fault_model_sndr.
   * - D1
     - The rows that tie the circuit to the model see only integrator 1. The
       charge-balance estimate equals the input for any integrator 2 and
       comparator, so a broken second stage reads the same (the ideal loop
       with a2 doubled reads 0.0000 %FS while its SQNR falls from 84.9 to
       44.7 dB).
     - high
     - The model replays each transistor run one cycle at a time: from the
       circuit's x1, x2 and bit of every counted cycle, with its noise and
       offsets off and the nominal capacitors of the corner, it steps both
       integrators once and its x1 and x2 are compared with the circuit's
       at the next read. A run with free-running states is printed beside
       it, but forced bits make both integrators open-loop, so tiny
       systematic errors drift it by tens of millivolts.
     - Now: rows replay_x1_rms, replay_x1_max, replay_x2_rms and
       replay_x2_max of the modulator bench at every corner, bounded at the
       differences that a 3 % gain error in a1 or a2 gives, half the error
       that costs 0.5 dB of the model's peak SNDR (doc/notes/model_replay.md);
       the two-core run of 211e0fd read 1.99 to 2.54 mV rms for x1 (a gain
       error of about 1 % in the model's integrator 1, not traced) and
       0.026 to 0.080 mV rms for x2.
       A planted slip, integrator 2 stepping from this cycle's x1, is
       applied by the unit tests to a copy of the model and read 121 mV rms
       in x2.
   * - D2
     - At ss_hot OTA1's output cascodes leave saturation at the settled read
       once the input grows beyond +1/4 FS (NMOS cascodes down to 0.085 V at
       +/-0.56 FS DC against a Vdsat near 0.13 V), and nothing in the check
       runs beyond +1/4 FS DC.
     - medium
     - More swing for OTA1 at ss_hot, for the next step of the plan.
     - Later: modulator runs at ss_hot at +/-0.56 FS DC printing the
       cascodes' least Vds - Vdsat at the reads, and the -6 dBFS sine make
       target run at ss_hot.
   * - D3
     - At power-up x1's common mode sits far above vcm at ff_hot, so the
       CMFB's bootstrapped output switches lift their boosted nodes to about
       3.9 V against the substrate.
     - low
     - The bound is settled in doc/notes/clockgen_switches.md: every pair
       of terminals of a 1.8 V device held to the kit's 2.30 V instant
       limit for its thin oxide (the SOA of the thin-oxide varactor's model
       card), with held levels within the specification's 1.98 V supply.
       Gate to bulk of a conducting main switch and the boosted nodes
       against the substrate are junctions and are printed, not bounded.
       The power-up broke the bound (2.47 V at ff_hot, 2.35 V at ss_cold),
       so while rst_n is low both OTAs' CMFB control nodes are held at
       their bias and the integrator outputs clamped to vcm, and int_reset
       lasts eight cycles after rst_n, in which the common-mode loops
       settle from the hold.
     - Now: row switch_stress of the modulator bench over the whole run from
       t = 0 at every corner, with the boosted nodes, the reverse junctions
       and the gate to bulk of the main switches printed beside it. The
       release run of 3181988 read 1.73 to 2.11 V and boosted nodes up to
       3.15 V; rows int1_cm and int2_cm hold the common mode after the
       release (35.3 mV at ff_hot).
   * - D4
     - The check cost 285.8 CPU-minutes in a whole run of 476b701 (the
       table in doc/notes/simulation_time.md), more than two cores can
       carry in CI's 120 minutes.
     - high
     - The model's records run in Verilator (a hundredth of Icarus's time,
       the same records bit for bit), the offset samples no longer simulate
       16 chop-held cycles, the characterisation's offset deck runs 16
       chopped cycles and takes OTA1's own offset from an operating point,
       and the model's table search starts from its last segment.
       Co-simulated sequencer logic, device bypass and a longer step limit
       were tried and not kept.
       The fingers of each drawn device are merged in the simulated
       extraction of integrator 1, which takes a fifth off every run that
       contains it.
     - Now: the CPU table of a whole run before and after, in the
       simulation-time note. The release run of 3181988
       (`CI_TARGET=release JOBS=2 taskset -c 0,1 bash .ci/run`) took
       79 min 44 s and 154.4 CPU-minutes, 54 % of the first run, with
       chgtol=1e-15 and eight more reset cycles in the modulator bench, so
       the half aimed at was not reached; part of the fall is the first
       run's heavier machine load. Later: the plan's budget of 130
       CPU-minutes is not met (pending list); on the slower cores of a
       later machine the default check of 4771b9c took 154 min 13 s pinned
       to two cores and 299.6 CPU-minutes.
   * - D5
     - The datasheet gave one supply power for every corner, the tt figure.
     - low
     - The datasheet and README give the modulator bench's power at every
       corner with its run; the power row stays at tt.
     - Now: power_mw of the modulator bench at every corner, 0.672 mW
       (ss_cold) to 1.760 mW (ff_hot) in the two-core run of 211e0fd, in
       the datasheet and README.
   * - D6
     - The modulator bench's time step does not resolve the latch's
       regeneration, so one decision in 200 at ss_cold goes against x2.
     - medium
     - chgtol=1e-15 in the modulator bench, paid for by simulating the drawn
       integrator 1 with the fingers of each device merged, which took 21 %
       off the deck's CPU time (simulation-time note). Gear and a time-step
       probe on the latch were tried and not kept.
     - Now: row loop_decisions (at most 0 at every corner) of the modulator
       bench, 0 at every corner in the release run of 3181988.
   * - D7
     - Offset figure, from the bench's fixed DAC pattern, was given as the
       converter's; loop bits aligned with the fs/2 chopper can leave more.
     - low
     - Datasheet and README name the pattern.
     - None; no bench reads the loop's own offset.
