# OTA1 and OTA2

## Design

Both OTAs are folded cascodes with a PMOS input pair, NMOS sinks at the fold, NMOS and PMOS cascodes, and PMOS current sources on top. The input common mode is vcmi (about 0.45 V), which leaves the tail about 0.47 V of headroom at 1.8 V. The output common mode is set to vcm by a switched-capacitor CMFB on the OTA's own outputs.

Each cell is split into a core (`ota1_core`, `ota2_core`) and a CMFB half (`ota1_cmfb`, `ota2_cmfb`), joined at the control node ctl. The top-level subcircuits `ota1` and `ota2` only join the two halves. The loop-gain benches place the halves apart so the common-mode loop can be opened at ctl.

| cell | ports | ibias |
| --- | --- | --- |
| ota1 | inp inn outp outn vcm ibias p1 p1_b p2 p2_b cha cha_b chb chb_b vdd vss | 20 uA |
| ota2 | inp inn outp outn vcm ibias p1 p1_b p2 p2_b vdd vss | 10 uA |

v(outp) - v(outn) = +A (v(inp) - v(inn)) in both chopper states of ota1.

### Bias

The ibias pin is a diode-connected PFET from vdd (W/L = 28/1 in ota1, 14/1 in ota2, 0.7 uA/sq). Every PMOS current source mirrors it at the same L and density. Three 5 uA branches make the rest:

- vbn for the sinks, from an NMOS replica whose drain is held at the fold level by a cascode, so the sink ratio holds at low vds.
- vcn, from a cascode replica over a triode device, which sets the fold level. It is near 0.27 V in ota2 and higher in ota1, whose sinks are long (see Thermal noise of ota1).
- vcp, from the PMOS version of the same stack, which puts the top drains near vdd - 0.25 V.

Mirror devices are kept at W >= 7 um. The kit's models are binned by W, and an early ota2 with 5.6 um mirrors against a 14 um reference carried 11 % more sink current than drawn, which moved the output common mode by 55 mV.

### Chopping in OTA1

ota1 has three choppers. The input chopper (nfet_01v8_lvt, W/L = 2/0.2) sits between the pins and the pair gates at about 0.45 V. The fold chopper (nfet_01v8_lvt, W = 10 um, 75 ohm) sits between the sinks and the NMOS cascode sources at the fold level, and undoes the input reversal. The top chopper (pfet_01v8, W = 20 um, 190 ohm) sits between the top sources and the PMOS cascode sources at about vdd - 0.27 V. The pair, the sinks and the top sources are all chopped, and the outputs never reverse. cha passes straight and chb crosses.

### CMFB

Sense capacitors Cc run from each output to ctl. In phi1 each refresh capacitor Cr sits between vcm and the ibias node. In phi2 it is placed across Cc. ctl drives a part of each top source (30 of 91 uA in ota1, 11 of 28 uA in ota2), a PFET of the same L and density as the ibias diode. The ibias node is therefore the nominal control level, and in steady state vocm - vcm = v(ctl) - v(ibias).

The control levels are a PMOS vsg below vdd. They are near 0.66 V at tt, lower at ss_cold and about 1 V at ff_hot, so a single nfet_01v8_lvt (W = 1 um, 1.4 kohm at tt, Ron*Cr = 0.1 ns) serves on that side at every corner. The switches to the outputs are `bootswitch` cells. vcm is 0.81 V at ss_cold, at the edge of the dead band of a plain transmission gate, so the vcm switches are `bootswitch` cells as well.

| | Cc | Cr |
| --- | --- | --- |
| ota1 | 0.15 pF (MIM 8.66 x 8.66) | 75 fF (MIM 6 x 6) |
| ota2 | 0.13 pF (MIM 8 x 8) | 75 fF (MIM 6 x 6) |

### Main sizes

| device | ota1 | ota2 |
| --- | --- | --- |
| tail | 246/1, 168 uA | 84/1, 56 uA |
| input pair | 80/0.2, 84 uA, gm/Id 14.5 | 29.6/0.2, 28 uA, gm/Id 14.7 |
| sinks | 216/10, 169 uA | 72.5/1, 56 uA |
| NMOS cascodes | 40/0.5, 91 uA | 14.8/0.5, 28 uA |
| top sources, fixed + ctl | 7/1 + 119/1, 5 + 86 uA | 25.2/1 + 15.5/1, 17 + 11 uA |
| PMOS cascodes | 80/0.5 | 29.6/0.5 |

The pair uses L = 0.2 um because the sky130 PFET threshold rises steeply with L, and the tail needs headroom at 1.62 V. The pair's low intrinsic gain (about 30) is the main loss at the fold, and it still leaves 68 dB in ota1 and 66 dB in ota2.

The slew rate of a folded cascode is I_tail/2 over the load, as long as each top source carries more than I_tail/2, so the cascode on the starved side stays on. The phi2 load on each ota1 output is about 3.3 pF (1.1 pF of load and wire, 1.85 pF through Ci1, and the CMFB capacitors). Meeting 25 V/us needs 84 uA a side with 91 uA in the top sources, which puts ota1 at 374 uA instead of the 360 uA budget.

## Benches

`benches/ota1.sp` and `benches/ota2.sp` rebuild the integrator networks around the OTA from kit switches held in one phase state by DC gate levels and kit MIM capacitors. The bootstrapped switches of the integrators are modelled by their main lvt device with the gate at vcm + vdd.

- ota1 sees Cs1 = 2 pF, Ci1 = 8 pF, 0.3 pF summing-node parasitic and 1 pF load. In phi1 Cs2 = 0.5 pF is added on x1.
- ota2 sees Cs2 = 0.5 pF, Cd2 = 0.25 pF, Ci2 = 1 pF, 0.5 pF load and 20 fF of comparator gates.

The differential loop is opened with Tian's voltage and current injection between each summing node and the OTA input. The common-mode loop is opened the same way at ctl. Every node that only sees capacitors in a given state (summing nodes, ctl, floating bottom plates, closed bootstrap capacitors) is held through 1 Gohm from an ideal level, which is open above a few hundred Hz. ctl is held at v(ibias) + vocm - vcm, which is what the refresh capacitors give it. The summing nodes are held at vcmi + vod/2 and vcmi - vod/2, which closes the differential loop at DC, so the outputs sit at vcm and the input offset appears between the summing nodes. The DC gain is vod/vid at the OTA pins at 10 Hz.

A second copy of the OTA runs clocked for 20 periods in its integrator with the sampling capacitors on vcm, so x1 keeps a 0.5 V differential set by `.ic`. Clocks come through 1 kohm with 0.2 ns edges, and in ota1 the chopper reverses 10 ns into every phi1. The last period gives cm_shift_mv and idd_ua. In ota1 the Cs1 bottom plates then step by 0.5 V a side at the start of phi2, and slew_vus is the slower of the two output slopes.

## Results at tt

From `signoff sim signoff/kerchop.toml ota1 --corner tt` and the same for ota2.

| figure | ota1 | ota2 | target |
| --- | --- | --- | --- |
| gain_db (phi1 / phi2) | 68.3 / 68.3 | 66.7 / 66.8 | 65 typical, 55 every corner |
| pm_deg (phi1 / phi2) | 81.2 / 95.5 | 83.6 / 92.2 | 65 typical, 60 every corner |
| cm_pm_deg (phi1 / phi2) | 90.8 / 90.8 | 87.1 / 87.7 | 60 |
| fc_mhz (phi1 / phi2) | 82.5 / 48.6 | 75.0 / 27.7 | ota1 phi2 15 at ss_hot |
| gain_db_crossed | 68.3, positive sign | | |
| idd_ua | 375.9 (0.68 mW) | 138.1 (0.25 mW) | 360 / 139 |
| cm_shift_mv | 2.8 | 0.3 | |
| slew_vus | 25.9 | | 25 |

The phi2 phase margin is above 90 degrees because Cs1 reaches the summing node through a switch, and the resulting zero in the feedback factor adds phase near crossover.

## Thermal noise of ota1

The noise row (at most 15 uVrms at every corner) was missed at ff_hot. `signoff sim signoff/kerchop.toml noise --corner ff_hot` gave 16.6 uVrms, made of 13.3 uVrms from the OTA and 9.9 uVrms of kT/C. Cs1 is fixed, so the OTA term had to come down. Summing the thermal terms of each device in that run's noise.dat gave these shares of the OTA noise power:

- the sinks XMsink1/2, 58 %
- the input chopper, 18 %, two thirds of it from the off pair (XMchi3/4)
- the input pair, 11 %, and the top sources, 6 %

The sinks carried 175 uA at W/L = 214/1 with an overdrive near 0.09 V, so their gm was about three times the pair's. We made them long instead of narrow. W stays near 214 um, so the drain area on the fold node is unchanged and the replicas keep W = 7 um at the sinks' L. The changes are:

| device | before | after | reason |
| --- | --- | --- | --- |
| XMsink1/2 | 214/1 | 216/7 | lower gm at the same current, W trimmed for vocm = vcm at tt |
| XMnb1, XMnb3 | 7/1 | 7/7 | replicas at the sinks' L and model bin |
| XMnc1 | 0.5/1.6 | 0.5/2.5 | raises the fold level for the larger vdsat of the long sinks |
| XMchi1-4 | 2/0.15 | 2/0.2 | less leakage in the off pair |

Without the higher fold level, the long sinks cost phase margin and gain at ff_hot. With the sinks at L = 6, the ff_hot phase margin was 77.5 degrees with XMnc1 at L = 1.6 and 81.9 degrees at L = 2.2. Lengthening XMnc1 further lowers the gain, because the fold node is also the drain of the short pair. The fold level itself is not printed by any bench. A higher fold level narrows the low side of the output swing, and the modulator bench has not been rerun since.

The input chopper cannot simply be widened. The off pair sits across the summing nodes, and its channel noise falls as 1/f in amplitude, so the estimate picks it up at the lowest frequencies. Its leakage grows much faster than W at ff_hot. With the sinks at L = 4, W = 4 took the OTA term from 11.9 to 24.9 uVrms, and W = 8 took it to 170 uVrms and moved the phi2 gain from 0.250 to 0.243. W = 2.8 at L = 0.2 was also worse than W = 2. At W/L = 2/0.2 the off pair is under 1 % of the OTA noise and the on switches are 14 %.

After the change the sinks are 48 % of a smaller total at ff_hot, which is half their former noise power. The pair is 18 %, the on switches 14 % and the top sources 11 %. The phase margin drops by 3 to 6 degrees and stays above 80 degrees at every corner.

From `signoff sim signoff/kerchop.toml noise --corner C`:

| corner | noise_uvrms before | noise_uvrms after | ota_noise_uvrms before | ota_noise_uvrms after |
| --- | --- | --- | --- | --- |
| tt | 12.83 | 11.66 | 9.99 | 8.44 |
| ss_cold | 10.61 | 9.72 | 8.25 | 7.07 |
| ss_hot | 13.96 | 12.63 | 10.90 | 9.13 |
| ff_hot | 16.59 | 14.27 | 13.33 | 10.29 |

From `signoff sim signoff/kerchop.toml ota1 --corner C`, before / after:

| corner | gain_db | pm_deg | cm_pm_deg | cm_shift_mv | slew_vus | idd_ua |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 66.2 / 68.3 | 85.8 / 81.2 | 88.9 / 90.8 | 1.3 / 2.8 | 25.50 / 25.86 | 376.8 / 375.9 |
| ss_cold | 66.0 / 68.7 | 86.7 / 80.4 | 91.6 / 94.6 | 18.6 / 14.6 | 14.94 / 14.99 | 263.7 / 261.3 |
| ss_hot | 64.0 / 64.5 | 87.0 / 84.0 | 89.7 / 91.3 | 14.8 / 20.0 | 23.79 / 23.81 | 403.7 / 400.8 |
| ff_hot | 63.9 / 64.1 | 85.2 / 82.1 | 88.8 / 90.6 | 29.9 / 27.6 | 40.18 / 42.84 | 559.7 / 561.3 |

`signoff sim signoff/kerchop.toml offset --corner ss_cold` gave 1.1 to 222.7 uV over the 20 samples (11.9 to 253 uV in the CI run before the change).

The only figure that is worse is the supply current at ff_hot, by 1.6 uA. The sink width trades it against cm_shift_mv at ff_hot. One micron of W moves ff_hot by 2.3 uA and 3.7 mV, so W = 215 would restore the current and put cm_shift_mv at about 31 mV, over its 30 mV row.

## Second pass: noise margin and common mode

The noise estimate had 5 % of margin at ff_hot (14.3 of 15 uVrms), and
drawing adds summing-node capacitance. We brought the schematic estimate under
13.5 uVrms before drawing, with three changes:

| change | noise_uvrms at ff_hot |
| --- | --- |
| before (wire loads removed for the layout) | 14.09 |
| x1 load from 1 pF to 2 pF a side (four units a side) | 13.36 |
| sinks and their replicas from L = 7 to L = 10 | 13.09 |
| half the top current under CMFB control | 13.09 |

The OTA term behaves like kT/C of the load that the OTA drives in phi2, so a
larger x1 load lowers it. The same load roughly halves the share of the phi2
kick that reaches x1. A wider input pair (120 um) changed the figure by less
than 0.1 uVrms and was not kept. At L = 10 the sinks' gm falls by about a
sixth at the same current, and they are still about half the OTA noise.

The top sources were first split 63/63 in place of 84/42 because the residual
common-mode error is the PMOS and NMOS mirror mismatch over the CMFB
transconductance, and at ff_hot the ota1 bench read 31.2 mV with the old
split, over its 30 mV row. The cause of the much larger error inside the
loop, and its fix in the bootstrapped switch, are in the note on the output
common mode of OTA1.

From `signoff sim signoff/kerchop.toml ota1 --corner C`, after these changes
and before the cascode change in the bootstrapped switch:

| corner | gain_db | pm_deg | cm_pm_deg | cm_shift_mv | slew_vus | idd_ua |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 67.9 | 79.8 | 90.2 | 2.9 | 19.3 | 374.2 |
| ss_cold | 68.4 | 78.5 | 93.2 | 9.7 | 11.3 | 259.6 |
| ss_hot | 64.2 | 83.7 | 90.5 | 14.6 | 18.0 | 398.6 |
| ff_hot | 63.8 | 81.5 | 89.9 | 20.1 | 31.7 | 559.2 |

On the drawn integrator 1 the x1 common mode still read 65 mV above vdd/2
at ff_hot in the modulator bench (CI run of 0a811c0), over the 50 mV row. We
then put nearly all the top current under CMFB control (7/1 fixed and
119/1 on ctl a side), which doubles the CMFB transconductance and halves the
residual error. From `signoff sim signoff/kerchop.toml ota1 --corner C`:

| corner | cm_shift_mv, 63/63 | cm_shift_mv, 7/119 | cm_pm_deg, 7/119 |
| --- | --- | --- | --- |
| tt | 2.9 | 1.3 | 89.5 |
| ss_cold | 9.7 | 5.4 | 92.1 |
| ss_hot | 14.6 | 7.1 | 90.0 |
| ff_hot | 20.1 | 9.7 | 89.3 |

Gain, phase margin and slew did not move by more than 0.2 dB, 0.1 degree
and 0.1 V/us. The top sources keep 5 uA each that ctl cannot remove.

The slew rate into the larger load is now 19 V/us at tt, under the 25 V/us of
the plan. The phi2 kick is smaller in proportion, and the modulator bench
judges the result through int1_margin_v and the charge-balance error.

On the drawn integrator 1 the same bench reads 10.88 uVrms at tt and
13.34 uVrms at ff_hot, after the summing-node wiring of the capacitor array
was rerouted (`signoff sim signoff/kerchop.toml noise --corner C`).

## Open points

- The CI runs of commits 6e7154e, 8b50c36 and 18219bd ran both OTA benches at all four corners, with every row met (gain 64.1 to 68.7 dB, phase margins 80.4 to 88.5 degrees, CMFB phase margins 87.1 to 94.6 degrees). The slew of ota1 at ss_cold is 15.0 V/us, under the 25 V/us target, because the constant-gm bias gives only about 13.7 uA there.
- The sink widths were trimmed so that vocm = vcm at tt. The residual current mismatch between the PMOS and NMOS mirrors moves with vdd and temperature, and it appears as an offset of the output common mode equal to the mismatch over the CMFB transconductance (about 0.34 mS in ota1, 0.12 mS in ota2).
- The slew margin is small (25.9 V/us in ota1). The cap-high corners add load, so ss may fall slightly below 25 V/us.
- ota1 is 0.02 mW over its power budget, as a consequence of the slew requirement.

## Gain under mismatch

The loop-gain benches used to hold both summing nodes at vcmi through 1 Gohm. Nothing then closed the differential loop at DC, so the input offset of the OTA was amplified by its full gain and drove the outputs apart until one side saturated. The 10 Hz gain was read at that operating point. The open-loop DC transfer of the cores (model/characterise.tcl, an ideal servo on ctl, seeds 11 to 18) keeps 66.9 to 68.2 dB in ota1_core and 59.1 to 67.1 dB in ota2_core, so the loss was in the bench and not in the OTAs.

The held levels now follow the output, vcmi + vod/2 on sp and vcmi - vod/2 on sn, still through 1 Gohm. At DC this is unity feedback around the OTA, so vod settles at the input offset and the outputs stay at vcm. The loop through the holds crosses unity near 1/(2 pi R Ci), which is 20 Hz in ota1 (Ci1 = 8 pF) and 160 Hz in ota2 (Ci2 = 1 pF). The gain is read at the OTA pins and the phase margins at tens of MHz, so neither figure depends on the holds.

Both benches were run with the old and the new holds:

    signoff sim signoff/kerchop.toml ota1 --corner tt --samples 8
    signoff sim signoff/kerchop.toml ota2 --corner tt --samples 8

The samples use seeds 1 to 8. The operating point of every sample was read in phi1 with `op` on the deck that the run left behind. With the old holds the two summing nodes sat within 10 nV of each other and the outputs were 0.52 to 1.28 V apart. The sample with the smallest vod read the highest gain in each OTA.

| seed | ota1 vod, old (V) | ota1 gain_db, old | ota1 vod, new (mV) | ota1 gain_db, new |
| --- | --- | --- | --- | --- |
| 1 | 0.78 | 62.4 | 0.41 | 66.7 |
| 2 | -0.52 | 64.8 | -0.27 | 66.2 |
| 3 | -1.10 | 38.5 | -1.52 | 66.3 |
| 4 | -1.04 | 43.9 | -1.05 | 65.9 |
| 5 | 1.02 | 45.1 | 0.97 | 66.0 |
| 6 | -0.98 | 49.9 | -0.72 | 67.0 |
| 7 | 1.15 | 32.6 | 2.87 | 65.9 |
| 8 | -1.13 | 36.4 | -1.85 | 66.0 |

| seed | ota2 vod, old (V) | ota2 gain_db, old | ota2 vod, new (mV) | ota2 gain_db, new |
| --- | --- | --- | --- | --- |
| 1 | -1.21 | 38.0 | -1.73 | 67.1 |
| 2 | 0.72 | 63.7 | 0.38 | 66.4 |
| 3 | -1.07 | 46.0 | -0.93 | 66.3 |
| 4 | 1.14 | 39.3 | 1.49 | 66.1 |
| 5 | -1.10 | 43.4 | -1.09 | 66.6 |
| 6 | 1.21 | 36.4 | 2.02 | 66.9 |
| 7 | 1.02 | 52.0 | 0.70 | 66.7 |
| 8 | -1.28 | 31.7 | -3.79 | 66.6 |

Over the 8 samples gain_db now reads 65.9 to 67.0 dB in ota1 (65.9 to 67.0 dB crossed) and 66.1 to 67.1 dB in ota2, against 32.6 to 64.8 dB and 31.7 to 63.7 dB with the old holds. The saturated samples also read high CMFB phase margins (up to 105.5 degrees in ota1 and 96.9 degrees in ota2). cm_pm_deg now stays at 89.3 to 89.7 degrees in ota1 and 86.7 to 87.5 degrees in ota2. The output common mode under mismatch is still up to 22 mV off vcm in ota2, which is the common-mode offset that the CMFB leaves and not a saturation.

Without mismatch the new holds leave every printed figure within 0.004 dB and 0.001 degree, and the clocked figures (idd_ua, cm_shift_mv, vod_v, slew_vus) are unchanged.

| figure at tt | ota1, old | ota1, new | ota2, old | ota2, new |
| --- | --- | --- | --- | --- |
| gain_db_phi1 | 66.543 | 66.546 | 66.747 | 66.747 |
| gain_db_phi2 | 66.567 | 66.571 | 66.761 | 66.762 |
| gain_db_crossed | 66.567 | 66.571 | | |
| pm_deg_phi1 | 75.023 | 75.023 | 83.640 | 83.639 |
| pm_deg_phi2 | 87.481 | 87.481 | 92.269 | 92.269 |
| cm_pm_deg_phi1 | 89.544 | 89.544 | 87.101 | 87.101 |
| cm_pm_deg_phi2 | 89.591 | 89.591 | 87.681 | 87.681 |
| fc_mhz_phi1 | 53.88 | 53.88 | 75.63 | 75.63 |
| fc_mhz_phi2 | 34.75 | 34.75 | 28.05 | 28.05 |

The ota1 runs above have XMnc1 at W/L = 0.5/2. With XMnc1 at 0.5/2.5 the old bench read 67.9 dB without mismatch and 38.9 to 65.4 dB over seeds 1 to 5, and the operating points were saturated in the same way. No row asks for gain under mismatch.

Under mismatch the clocked copy of ota2 reads vod_v from 0.43 to 0.58 V,
against 0.5 V set by `.ic`. ota2 has no chopper, so with its sampling
capacitors on vcm it should integrate its own offset over the 20 periods,
about (Cs2 + Cd2)/Ci2 times the offset a period. That reading has not been
checked against each sample's offset, and no row reads vod_v.
