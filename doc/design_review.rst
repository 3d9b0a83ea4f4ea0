Design review
=============

The findings R1 to R13 were raised against the plan before any circuit existed, from the requirement and the plan alone, C1 from a second reading of the plan, R14 to R19 from simulations of the first circuit and R20 to R24 from the revised plan. Each finding is kept here with the fix that the design carries and the run or row that covers it. Rows are those of signoff/ldo.toml; make targets are run outside CI and their results are in doc/design-runs.md.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - A 0.1 to 20 mA step in 500 ns drains 100 pF within about 32 ns, before a class-AB output with a small rest current has moved the gate.
     - blocks ``undershoot``
     - 6 uA of fixed rest current in each output branch, Cc on the ground-referred output cascode, feedforward capacitor on the divider, and a bounded-charge one-shot pull-down in ``ldo_ea``. With the drawn cells as they stand, ``step`` reads 151.7, 135.6, 187.2 and 184.5 mV at tt, ss_cold, ss_hot and ff_hot (doc/design-runs.md, section Matched replica source and shielded plates).
     - row ``undershoot``; ``make review-r1`` (undershoot, peak gate sink, time at which the supply current meets the load)
   * - R2
     - Cc into a follower-driven common-gate node loses its lead, and on the other node makes a right-half-plane zero.
     - blocks ``phase_margin``
     - Cc goes into the source of the pull-down output cascode, a common-gate buffer of its own whose gate bias is referred to ground.
     - row ``phase_margin``; ``make review-r2`` (Cc from 1 to 6 pF at 0.1 mA)
   * - R3
     - Flipped followers need 1.8 V at tt and about 2.2 V at ss and -20 C.
     - blocks every row at ff_hot
     - Plain followers on VREF and VFB with their wells at their sources; the tails are class-AB through their own common-gate copies.
     - ``make review-r3`` (each input-stage device's V_SD against saturation, VIN from 1.4 to 2.0 V at ss_cold and ff_hot); row ``dropout_line``
   * - R4
     - With 40 uS of amplifier G_m the bypassed rejection at ss_hot and 20 mA is -16 to -19 dB.
     - blocks ``main_psr``
     - G_m near 100 uS and a 3.6 mm pass device.
     - rows ``main_psr``, ``psr_10ma`` at every corner; ``make review-r4``
   * - R5
     - C_var states 2 times apart leave loads between states with a residual of 0.58.
     - blocks ``enhancer_*``
     - Four states 1.35 to 1.4 apart (11, 15, 21 and 29 units), base value from the whole-circuit sweep.
     - rows ``enhancer_*``; ``make cvar-sweep``
   * - R6
     - A DC-coupled gain of 50 multiplies the amplifier's own mismatch to about 75 mV at VOUT.
     - blocks ``output_error_*``
     - Not fixed in this cut. A servo on stage 1 was built and dropped, because with it the whole regulator's operating point could not be found (doc/failures/cac-servo-operating-point.md). The stage is balanced by a replica instead.
     - ``make review-r6`` (DC current into VG over 30 mismatch samples); rows ``output_error_*``
   * - R7
     - A divider sized from the pair coefficient simulates 8.8 mV instead of 6 mV.
     - erodes ``output_error_*``
     - Each half is 2.3 x 199 um of rhigh (458 um2).
     - ``make review-r7`` (divider alone, 30 samples); rows ``output_error_*``
   * - R8
     - 3 mV of margin sits inside the scatter of a 30-sample estimate of 3 sigma.
     - blocks ``output_error_*`` one draw in twelve
     - Random part budgeted at 12 mV and 30 mV in all.
     - rows ``output_error_*`` over 30 samples at every corner
   * - R9
     - Ramps on sampled benches and faults on sampled rows take CI to 80 to 117 minutes.
     - CI time
     - DC benches from operating points with nodesets, ramps only in ``psr``, the whole-regulator fault aimed at ``startup``, a row of one unsampled bench (a divider half drawn short; the swapped-copies fault of the current amplifier no longer bites there, because the drawn cell is simulated from its layout).
     - the time of the whole CI run, in doc/design-runs.md
   * - R10
     - A deck cannot place a probe at VG inside ``ldo`` or across the TGE loop inside a drawn cell.
     - blocks ``phase_margin``, ``tge_stability``
     - Probes built into ``ldo`` (at the amplifier output) and ``cac`` (across TA and TB), with AC magnitudes that default to zero.
     - rows ``phase_margin``, ``tge_stability``
   * - R11
     - Conductance from VG to ground draws current in phase with VIN, which C_var cannot cancel.
     - erodes ``enhancer_1ma``
     - Cascoded outputs in ``ldo_ea`` and ``cac_core``; C_var from the sweep. The floor near the optimum is -58 to -59 dB at tt.
     - ``make review-r11`` (C_var swept through its optimum at tt)
   * - R12
     - Two VFB-gated PMOS with wells at VIN put about 50 fF from VIN on VFB.
     - erodes the -40 dB stretch
     - Every VREF- and VFB-gated device has its well at its source.
     - rows ``psr_10ma``, ``psr_10ma_stretch``
   * - R13
     - Tails driven from the opposite branch form a positive-feedback loop that can latch.
     - can latch the amplifier
     - Tail feedback of 0.75 of the common-gate current, below one in every state of the pair.
     - ``make review-r13`` (output current against input error at ss_cold and ff_hot); row ``startup``
   * - C1
     - The detector is bistable inside its hysteresis, so a load reached from one side can sit in a state whose rejection is 8 dB worse, unseen by a bench that takes one side only.
     - blocks ``main_psr`` at the threshold loads
     - ``psr`` reaches each load from below and from above and 20 mA also by start-up at full load, carries each state into an operating point and keeps the worst.
     - rows ``main_psr_tt``, ``main_psr``; figures ``state_*`` of ``psr``
   * - R14
     - The current amplifier's class-A output puts 886 nA sigma of DC into VG, 25.6 mV sigma at VOUT over the 30 seeds at tt.
     - blocks ``output_error_*``
     - Open after three recorded attempts. The class-A output with a replica gives the landed figures, 81 to 92 mV of 3 sigma at VOUT over the corners in the CI run of 24 December; the first AC-coupled cut (Cs of 1.94 pF, a servo sensing OUT and VG on PMOS gates) and the second (Cs of 37 x 37 um, a 3.8 nA sense pair, an integrator on 45 x 45 um of MOS capacitance) both had no operating point in the whole regulator (doc/failures/cac-cs-servo-first-cut.md, doc/failures/cac-servo-second-cut.md). A third cut needs a smaller trim range, and the servo's bounds need revisiting in the architecture.
     - rows ``output_error_*`` over 30 samples at every corner; ``make review-r6``
   * - R15
     - Releasing BYP at 20 mA at ss_hot throws VOUT from 1.192 to 1.429 V, because bypass drains CAP and the amplifier recharges C_var through its gain.
     - a mode change that no row saw
     - Bypass keeps stage 1, the TGE loop and CAP biased and cuts only the output, by a transmission gate from each cascode drain into VG, with a dump on each drain that is on only while both gates are open (doc/failures/bypass-dump-overlap.md); the bank's plates are shielded from their join signals (doc/failures/section-join-plate-coupling.md). With the drawn cells every mode change stays within 25 mV at every corner: releasing BYP at 20 mA -19.4 to -21.3 mV, taking it +3.0 to +5.9 mV, EN rising +6.5 to +14.0 mV (doc/design-runs.md, section Matched replica source and shielded plates).
     - ``make modes`` (BYP both ways at 1 and 20 mA, EN both ways at 20 mA, a slow load ramp)
   * - R16
     - Each detector step at constant load dips VOUT by 48 to 73 mV, because a deselected plate sits at VIN.
     - a mode change, inside ``undershoot``
     - Deselected plates are held at CREF, a copy of CAP's level made by a diode-connected copy of the TGE device, through break-before-make switches; a select puts 0.33 to 0.36 fC into CAP at tt. In the drawn bank a VSS track shields each plate from its delayed join signal, whose 7 fF had put 11 fC into CAP at each join (doc/failures/section-join-plate-coupling.md); the worst detector step on the slow ramp is now -3.7 mV at ss_cold and -4.9 mV at ss_hot. ``step`` runs 10 us.
     - ``make modes`` (slow load ramp); row ``undershoot``
   * - R17
     - The phase margin falls to 44.4 degrees at 3 mA at ss_cold, between the loads benched.
     - blocks ``phase_margin``
     - ``loop`` runs 0.1, 0.3, 1, 2, 3, 5, 10 and 20 mA, active and bypassed. A series resistor with Cc made it worse (doc/failures/cc-series-resistor.md); a 15 uA Cc buffer and Cc of 3.5 pF, with the current amplifier that stays biased in bypass and the auxiliary sink kept off at rest (doc/failures/auxiliary-sink-at-rest.md), give a worst of 55.7, 52.8, 54.3 and 55.6 degrees at tt, ss_cold, ss_hot and ff_hot over all sixteen points, each from its guessed operating point, so the row and the 48-degree target are met.
     - row ``phase_margin``
   * - R18
     - The undershoot is capped by the class-AB range of the input stage; VGN falls under the cascode bias.
     - blocks ``undershoot``
     - Cascode bias raised (VGN at 0.47 V or more during a step), an auxiliary sink with bounded transconductance (201 mV at tt, doc/failures/auxiliary-sink-too-slow.md), then a one-shot of about 28 uA for 20 ns. A 40 uA, 40 ns pulse overshot by 509 mV (doc/failures/one-shot-late-and-heavy.md). With the drawn cells the undershoot is 151.7, 135.6, 187.2 and 184.5 mV at tt, ss_cold, ss_hot and ff_hot, so the row is met and the 170 mV target is missed at the two hot corners.
     - row ``undershoot``; ``step`` prints overshoot, peak gate sink, the time at which the pass current meets the load and the ringing left at the end
   * - R19
     - Half of the ``dc`` samples and ``line`` at ss_cold find no operating point, and the AC benches lean on the transient fallback.
     - blocks ``output_error_*``, ``dropout_line``
     - ``dc``, ``line``, ``iq`` and ``startup`` are transients from zero supply; the AC benches take guesses solved at each corner, load and mode (doc/failures/operating-point-guesses.md). The drawn cells' nets are guessed under their extracted names (doc/failures/drawn-cell-guesses.md), and every transient that meets the one-shot's trip takes at most 5 ns a step, because longer steps across it stopped 5 of 30 ``dc`` samples at tt (doc/failures/enb-timestep.md). ``tge`` and ``cac_gain``, which have no regulator around the amplifier, carry 10 Gohm from each node to ground so that Newton's method finishes at every corner.
     - the whole CI: every sample gives a figure, and the transient-fallback notes are counted in doc/design-runs.md
   * - R20
     - A balanced current amplifier at 2 uA cannot be both matched and fast.
     - blocks ``enhancer_*``
     - AC coupling through Cs with a local servo, as R14; open. The class-A cell is drawn and its extraction gives a gain of 46.2 to 47.9 at 100 kHz over the corners.
     - row ``cac_gain`` of signoff/cac_core.toml, on the extracted cell
   * - R21
     - A sharp dead zone in the auxiliary sink drifts with temperature and acts as a relay.
     - can oscillate after a step
     - The one-shot's charge is bounded (about 20 ns, re-armed after about 500 ns) and its threshold is half its tail across 6.2 kOhm of rppd, 24.9 to 27.2 mV over the corners on a block deck; the auxiliary sink's slope stays under twice G_m. ``step`` shows no ringing in its last microsecond at any corner.
     - ``step`` (``ring_pp_mv``, ``overshoot_mv``) at every corner
   * - R22
     - A load staircase read too early catches the detector's steps.
     - false misses on ``output_error_*``
     - Each stair of ``dc`` is 8 us, read 0.1 us before its end.
     - rows ``output_error_*``
   * - R23
     - The systematic budget leaned on the current amplifier's DC; separate rest mirrors gave -8 mV.
     - erodes ``output_error_*``
     - The rest sink at VG follows a replica of the output stack (doc/failures/separate-rest-mirrors.md); nominal error within 3.1 mV at every corner without the current amplifier. The current amplifier's replica source is 51 times its diode, so that its DC into VG nearly cancels, and the nominal error after start-up is -6.4 to 6.4 mV over the corners (doc/failures/cac-replica-source-short.md).
     - ``dc`` nominal at every corner; ``make review-r23`` (4.1 mV sigma over 30 seeds at tt)
   * - R24
     - Inversion-mode C_var units sit at threshold at ss_cold and 1.62 V.
     - blocks ``enhancer_10ma`` at ss_cold
     - Accumulation-mode units (doc/failures/cvar-accumulation-units.md). The drawn bank's states are 1.33 apart or more at every corner after extraction. With both drawn cells the sweep puts the null at 28 to 35 fF at tt, ss_hot and ff_hot, where the bank already sits, and at 60 to 73 fF at ss_cold, where the current amplifier's CAP carries 18.5 % of the supply ripple (doc/failures/cvar-ss-cold-optimum.md). The states were kept and the third threshold raised (doc/failures/ss-hot-third-state.md). The ss_cold null at 60 to 73 fF came with the error amplifier's auxiliary sink conducting at rest. With that sink kept off (doc/failures/auxiliary-sink-at-rest.md), the current amplifier that stays biased in bypass and its matched replica source, the enhancer rows are met at every corner, the least being 10.0 dB at ss_cold and 10 mA.
     - row ``cvar_steps`` of signoff/cvar_bank.toml; ``make cvar-sweep``
