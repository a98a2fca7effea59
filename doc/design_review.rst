Design review
=============

The plan was reviewed against the specification before any circuit existed,
by reading and hand arithmetic, and a second reading of the plan and the
specification added four cases (S1 to S4). Each row gives the failing case,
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
       corner. Later: x1 overshoot after a chopper reversal at ff_hot.
   * - R2
     - Offset bench DAC pattern +1, +1, -1, -1 from an unknown x1 reads
       0.25 V/A as offset (440 to 494 uV at 55 dB).
     - high
     - Reset x1 to zero, drive +1, -1, -1, +1, load x1 with Cs2.
     - Now: offset bench at ss_cold over 20 samples; known-answer tests on
       leaky-integrator traces at A = 562 reading 0 uV and 300 uV, and a test
       that the old pattern reads over 100 uV. A run with mismatch off read
       7.9 uV at tt (``signoff sim ... offset --corner tt --samples 0``, run
       once, not part of CI). Later: the mismatch-off run as a check of its
       own, and the inverted pattern within 20 uV.
   * - R3
     - Nothing reset the integrators, so both OTAs start railed and the
       headroom rows and the estimate's identity fail.
     - high
     - int_reset from the sequencer ties the summing nodes to vcmi and shorts
       the outputs while rst_n is low and for two cycles after.
     - Now: modulator bench runs from reset at every corner with headroom over
       the whole waveform. The reset short of x1 and x2 first never closed
       (a bootstrapped switch held on from power-up) and is now a
       transmission gate. Later: release at a second phase; Icarus reset test.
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
     - Now: int1_margin_v of the modulator bench at every corner. Later: least
       Vds - Vdsat of OTA1's output cascodes; -6 dBFS sine over 1100 cycles.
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
