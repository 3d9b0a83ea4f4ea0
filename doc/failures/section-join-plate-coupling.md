# A section's plate track ran beside its delayed join signal

Each section switch of `cvar_bank` closes its join pair and then raises JD, the join signal delayed by one inverter, which feeds the hold gate. In the drawn switch channel the metal3 track of JD lies next to the track of PLATE, and the extraction gives 7.0 fF between them in each of the three switches. JD rises by the full 1.62 V right after the plate has been joined to CAP, so about 11.4 fC lands on CAP. The common-gate input carries that charge into the amplifier like a signal current, and its gain of 50 delivers about 0.54 pC into VG over some 400 ns, with a peak near 2 uA. The error amplifier can cancel an injected current only with an input error, about 27 mV at VOUT for each microamp, so VOUT dipped by 50 to 58 mV at every step up of the detector. When a section is left, JD falls after the plate has been cut from CAP and before the hold closes, so that charge lands on the floating plate and is cleared to CREF, and the steps down moved VOUT by only 7 mV.

The level difference between CREF and CAP plays no part. CREF sat 5.5 mV above CAP at ss_cold and 4.1 mV above it at ss_hot, which is about 0.2 fC for a plate.

## Releasing bypass

In bypass the detector holds every section off, so at the release of BYP at 20 mA, where the detector picks state 1 (ss_cold) or 2 (ss_hot), the section join coincides with the closing of the current amplifier's output transmission gates. At ss_cold S1 rose at 30.008 us and the gates closed from 30.013 to 30.017 us. Both parts pull VOUT down, and their sum, -58 mV at 30.09 us, passes the threshold of the error amplifier's one-shot sink (VFB 25 to 27 mV low). VG was then pulled 12.7 mV below its rest within 10 ns, and VOUT was thrown up to +115.9 mV at 30.127 us. Neither part alone reaches that threshold.

The output gates' own part is the charge of their two drain nodes. SNKO waits at 1.57 V on its dump. SRCO is held at 0.01 V, but once its dump lets go, its own source cascode lifts it to 1.20 V within about 3 ns, faster than its gate pulls it to the level of VG. Both nodes then fall to the level of VG and push their charge into it with the same sign, 27.8 uA at the peak and about +0.13 pC in the first 100 ns. The net charge is close to zero after 300 ns, so this part makes a short dip of about 30 mV and no rebound.

## Measurements

`tb/review/mode_throws.sp` is the `modes` deck cut down to one event, with zero-volt sources at the current amplifier's output and at the bank's CAP and CREF pins, and with an option that holds the section lines low until a set time. It runs through `signoff sim tb/review/throws.toml mode_throws --corner C --samples 0`, with `--at event=2 --at tstop=95u` for the slow ramp and `--at join_at=32u` to hold the sections, drawn cells from their extractions. Charges are taken 1 us after the event, net of the current before it.

| event | corner | VOUT excursion (mV) | CAP peak (mV) | charge into CAP (fC) | charge into VG (fC) |
|---|---|---|---|---|---|
| BYP low, 20 mA | ss_cold | +115.9 (dip -58.6 first) | +54 | 11.0 | +520 |
| BYP low, 20 mA, sections held to 32 us | ss_cold | -29.6 | +9 | 0 | 0 |
| section 1 joined at 32 us, bypass off | ss_cold | -50.0 | +51 | 11.0 | +532 |
| detector step 0 to 1, ramp | ss_hot | -58.3 | +62 | 11.0 | +539 |

The run with the sections held shows the detector's own change of state as well. Its comparators and S1 switch exactly as before, and VOUT moved by the same amount as in the run with the shielded bank below, so the detector adds nothing measurable.

## Fix

A VSS track is placed between JD and PLATE in the switch channel of layout/cvar_bank.tcl, by the net order `VIN S SB NH H HB HD NJ J JB JD VSS PLATE CAP CREF` in place of `VIN VSS S SB NH H HB HD NJ J JB JD PLATE CAP CREF`. `signoff run signoff/cvar_bank.toml` ends SIGNOFF PASS with it (zero DRC errors, LVS match). The coupling from plate 1 to JD falls from 7.04 to 0.53 fF, plate 1 gains 8.2 fF to VSS, and CAP keeps its 7.81 fF to VIN.

The table below was run on a test copy of the bank with the shield, before it was combined with the replica source of doc/failures/cac-replica-source-short.md.

| event | corner | before (mV) | with the shield (mV) | charge into CAP (fC) | charge into VG (fC) |
|---|---|---|---|---|---|
| BYP low, 20 mA | ss_cold | +115.9 | -29.5 | 0.3 | +18 |
| detector step 0 to 1, ramp | ss_hot | -58.3 | -2.3 | 0 | +18 |
| detector step 1 to 2, ramp | ss_hot | -55.4 | -1.0 | -0.3 | +5 |

What is left at the release is the output gates' part, -29.5 mV. Holding SNKO and SRCO near the level of VG while bypassed would remove most of it, and was not tried. The `modes` runs with both changes are in design-runs.md, section Matched replica source and shielded plates.
