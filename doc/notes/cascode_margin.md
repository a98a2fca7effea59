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
at the read only has to hold x1 through phi1. These figures are
from the first cascode bias, and the lower fold level (last section)
restores the margin.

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

## Lower fold level
The fold nodes follow the triode device XMnc1 of the cascode bias, whose
drain sets the level that the replica XMnc2 copies to the cascode sources.
With W/L = 0.5/2.5 the fold sat 0.11 to 0.16 V above the sinks' Vdsat, the
most at ss_hot, where it reached 0.48 V and left each output only about
0.22 V below vcm before the NMOS cascode left saturation. XMnc1 is now
0.5/2, which lowers the fold by 32 to 70 mV and keeps it 0.08 to 0.1 V
above the sinks' Vdsat.

From the open-loop DC transfer of ota1_core (the characterisation's deck)
and its operating point, on the schematic with the stored corner files of
the sndr-rates runs, once for each L:

| Corner | Fold, L = 2.5 (V) | Fold, L = 2 (V) | Sink Vds - Vdsat, L = 2 (V) | Gain, L = 2.5 / 2 | Swing to a tenth of the gain, L = 2.5 / 2 (V) |
|---|---|---|---|---|---|
| tt | 0.358 | 0.312 | 0.080 | 67.8 / 66.5 dB | 0.934 / 1.014 |
| ss_cold | 0.265 | 0.233 | 0.077 | 68.4 / 67.0 dB | 0.966 / 1.025 |
| ss_hot | 0.482 | 0.422 | 0.104 | 63.4 / 63.6 dB | 0.523 / 0.608 |
| ff_hot | 0.517 | 0.447 | 0.082 | 63.5 / 63.0 dB | 0.757 / 0.878 |

L = 2.2 gave 0.577 V of swing at ss_hot and lost 0.6 dB of gain at tt. We
took L = 2, because the cascodes needed 13 mV more at the settled read, and
the ota1 rows keep wide margins with it.

The drawn integrator 1 was regenerated (`make layout`) and passes DRC and
LVS (`signoff run signoff/integrator1.toml --only drc,lvs`). The ota1 bench
(`signoff sim signoff/kerchop.toml ota1 --corner C`) reads gain_db 66.54 dB
and pm_deg 75.0 at tt, and 64.06 dB and 80.5 at ss_hot, with cm_shift_mv
1.85 and 7.40. The modulator bench at ss_hot
(`signoff sim signoff/kerchop.toml modulator --corner ss_hot --samples 0`)
reads cb_error_pct 0.0103, int1_margin_v 0.478 and model_agree_pct 0.0048.
From its modulator.dat, read with the same scratch script as above:

| Figure at ss_hot | L = 2.5 (CI run of 941fc6d) | L = 2 |
|---|---|---|
| NMOS cascodes, least over the waveform | -0.052 V | -0.038 V |
| NMOS cascodes, least at the settled reads | 0.115 V | 0.166 V |
| PMOS cascodes, least at the settled reads | 0.207 V | 0.205 V |
| share of the time with the NMOS cascodes below 0.15 V | 11 % | 5.7 % |

Against a Vdsat of 0.127 V the NMOS cascodes now keep 39 mV at the settled
read at ss_hot. They still leave saturation for a few ns at the phi2 kick
and at the chopper reversal, at every corner, and are back in it before the
read.

In the CI run of b72b892, read from each corner's modulator.dat with the
same script:

| Corner | NMOS, least (V) | NMOS, at reads (V) | PMOS, least (V) | PMOS, at reads (V) | NMOS time below 0.15 V |
|---|---|---|---|---|---|
| tt | 0.087 | 0.358 | 0.089 | 0.362 | 0.01 % |
| ss_cold | 0.111 | 0.336 | 0.146 | 0.352 | 0.03 % |
| ss_hot | -0.038 | 0.166 | -0.006 | 0.205 | 5.7 % |
| ff_hot | 0.000 | 0.330 | 0.026 | 0.346 | 0.4 % |

Every corner keeps its cascodes in saturation at the settled reads.
