# Output cascodes of OTA1 in the loop

The design review asked for the least Vds - Vdsat of OTA1's output cascodes
in the modulator run, because the phi2 kick drives x1 towards the rails. The
extracted integrator 1 carries no device names, so the modulator bench takes
the drain-source voltage from node voltages (x1p - srcp for the NMOS
cascodes, cascp - x1p for the PMOS ones, and the same on the n side) and
prints the least after release as casn_vds_min_v and casp_vsd_min_v.

Vdsat comes from a separate operating point: ota1_core at each corner with
its inputs at vcmi and an ideal servo on ctl holding the outputs at vdd/2, on
the schematic (a scratch deck, run once with the kit's corner files; the
servo only stands in for the switched-capacitor CMFB, which has no DC path).

| Corner | Vdsat NMOS cascode (V) | Vdsat PMOS cascode (V) |
|---|---|---|
| tt | 0.093 | 0.129 |
| ss_cold | 0.066 | 0.100 |
| ss_hot | 0.128 | 0.156 |
| ff_hot | 0.140 | 0.172 |

From the modulator runs of the CI run of 941fc6d (modulator.dat of each
corner, read with a scratch script), the least Vds over the whole waveform
and at the settled reads (1 ns before p1 falls):

| Corner | NMOS, least (V) | NMOS, at reads (V) | PMOS, least (V) | PMOS, at reads (V) | NMOS time below 0.15 V |
|---|---|---|---|---|---|
| tt | 0.063 | 0.343 | 0.121 | 0.392 | 0.6 % |
| ss_cold | 0.079 | 0.305 | 0.131 | 0.353 | 0.4 % |
| ss_hot | -0.052 | 0.115 | -0.007 | 0.207 | 11 % |
| ff_hot | -0.020 | 0.261 | 0.027 | 0.347 | 1.8 % |

The least values fall within a few ns of a phase edge (7 ns into phi2 at
ss_hot, at the kick, and 95 to 97 ns after p2d rises elsewhere, where the
chopper reverses), so every corner takes its cascodes briefly out of
saturation. At the settled reads every corner keeps its margin except ss_hot,
where the NMOS cascodes sit 13 mV below Vdsat: the fold nodes are highest
there and x1 swings lowest at +1/4 FS. The charge-balance estimate still
reads 0.0119 %FS at ss_hot, against its 0.5 %FS row, because the OTA's gain
at the read only has to hold x1 through phi1. This stays on the pending
list: lowering vcn at hot corners (the triode device XMnc1 of the cascode
bias) would restore the margin, and it is a change to the drawn OTA.

The -6 dBFS 5 kHz sine over 1100 cycles at ss_cold runs with
`make sine-headroom` (sweeps/long.toml, about two hours on one core).

Its first run (`make sine-headroom` on the tree of 941fc6d, 1,135,500
transient iterations, 3 h 58 min on a shared machine) read:

| Figure | Value |
|---|---|
| int1_margin_v, least distance of an x1 output from a rail | 0.428 V |
| int2_margin_v, the same for x2 | 0.557 V |
| x1_peak_v, largest differential x1 at the reads | 0.626 V |
| x2_peak_v | 0.437 V |
| casn_vds_min_v, NMOS cascodes, whole waveform | 0.020 V |
| casp_vsd_min_v, PMOS cascodes, whole waveform | 0.080 V |

At the settled reads the NMOS cascodes keep at least 0.243 V and the PMOS
ones 0.291 V (read from sine.dat with the same scratch script), against
Vdsat of 0.066 and 0.100 V at ss_cold, so the -6 dBFS sine keeps both
integrators 0.43 V or more inside the rails and the cascodes in saturation
at the reads at ss_cold. The 0.626 V that x1 reaches is more than the
0.52 V at which OTA1's gain falls to a tenth at ss_hot, which is the
model's miss there (doc/notes/model.md).
