Design review
=============

The plan was reviewed before design work, and a second reading of the plan and the
specification followed. Each case below is a failing case worked through the plan, the fix
that the design now carries, and the test or run that covers it. Figures are from the
schematic; the run that made each is named in the table or in the README.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - fatal
     - At ss, 1.7 V, -40 C standard-Vt halves of S2 and the sample switch stop conducting
       between about 0.86 and 1.2 V, so a 20 nA low-gain frame drops 0.2 V across S2.
     - S2 and the sample switch are transmission gates of nfet_01v8_lvt and pfet_01v8_lvt.
     - Rows switch_s2_ron (bench switch, S2 of the extracted core below 15 kOhm over 0.75 to 1.35 V) and
       sample_switch_ron (bench sh, below 200 kOhm) at every corner; frame_switch and
       transfer_error at slow.
   * - R2
     - serious
     - A comparator latch strobed by clk in power-down draws 53 to 190 nA at ff, 1.9 V, 85 C.
     - The latch is strobed by NOR(clk, not win), so it rests in precharge while win is low.
     - Row supply_powerdown at fast, measured by bench supply with clk running through
       power-down.
   * - R3
     - serious
     - With slow transistors and low MiM capacitors a 110 fF unit sets the gain bit at 48 fC.
     - Unit capacitor of 125 fF (7.75 um square), since sized to 7.64 um square (122.9 fF with
       its wiring) so that the chain's conversion gain is that of 125 fF.
     - Row fullscale_hg at slow, and crossing ss_cold_lowrc (slow transistors, 1.7 V, -40 C,
       low passives), which read 54.5 fC on the extracted core with the 7.75 um unit
       (``make crossings``, doc/crossings.md) and 53.0 fC with the 7.64 um unit
       (``signoff sim tools/crossings.toml fullscale --corner ss_cold_lowrc``).
   * - R4
     - serious
     - One clock edge carried smp falling, rst rising, the gain-latch clear and the gain
       register, so the gain bit could be lost or the bank dumped while sampling.
     - The latch decides on the falling edge while win is high, cycle 208 is idle, gain and
       valid are registered when smp falls, and az clears the latch after the reset switch has
       discharged the bank.
     - Transfer point last_strobe, whose crossing falls at the last strobe of the window, at
       every corner. The sequencer's self-checking bench is not built yet (listed).
   * - R5
     - serious
     - At one CPU-minute a frame the planned runs exceeded the CI time.
     - Charge packets for the ratio, frames from the reset operating point, faults aimed at
       short benches.
     - CPU time of one frame and the wall time of CI, recorded in the README.
   * - R6
     - serious
     - The ramp lag reads a constant-current frame low by 0.41% at high gain, which the ratio
       of slopes would carry.
     - The lag is a gain error that flat-field removes. The ratio comes from charge packets
       that end 2 us, over 10 time constants, before the column is read.
     - Row gain_ratio (bench ratio). The model that carries the lag is not built yet (listed).
   * - R7
     - minor
     - In power-down with 30 nA of light and the OTA off, vg and vout drift below ground.
     - S1 to S4 are all closed in power-down, so vg and vout are held at vref.
     - Row wakeup_vg_hold (bench wakeup, vg checked through power-down under 30 nA).
   * - R8
     - minor
     - The noise estimate counted the hold in the reset load.
     - Loads are given for each phase, and a reset-only load of 8 pF is on vout while rld is
       high.
     - Bench noise (stretch row), with the reset and integration loads of each phase.
   * - R9
     - minor
     - The transfer error was taken against total charge, dark charge included.
     - Points are placed on total input current, and each error is taken against the
       photocharge that the dark frame leaves.
     - Bench transfer.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R10
     - serious
     - With rst low in idle, vout runs to the rail under light after a frame, and the
       sample switch leaks into the hold. A scratch run of the S/H at ff, 1.9 V, 85 C held
       1.21 V and moved 641 mV in 100 us with vout at vdda, against -0.07 mV in 300 us with
       vout at vref.
     - The sequencer keeps rst high from the cycle after 208, through the wake-up count and
       while ready, until the next frame's reset ends.
     - Row frame_hold_drift: bench sh reads col over 200 us at a 0.5 nA frame's level with
       vout at vref, as the reset holds it between frames (bench frame held a 200 us gap
       until this landing, doc/design_notes.md).
   * - R11
     - serious
     - A stale 1 in the comparator's output latch sets the gain latch again at the first
       strobe of the next frame, so a 20 pA frame would read in low gain.
     - The comparator's output latch is cleared while az or pd is high.
     - Row frame_gain_bits: bench frame fails on any gain bit that differs from the
       expected one, with a dark low-gain frame followed by a 0.5 nA high-gain frame.
   * - R12
     - serious
     - Fixed transfer currents can leave the top of the high-gain range untested at slow.
     - The transfer bench finds each corner's trip charge from a probe frame and adds a
       point ending just below the threshold, one crossing after the window closes and one
       crossing at the last strobe. The highest high-gain point is the INL endpoint.
     - Rows transfer_error and hg_inl at every corner.

Review of the drawn core, the model and the column
--------------------------------------------------

The plan for the drawn core, the model and the column was read against the landed netlists
and benches. The cases that touch the core are closed by the drawn core and its benches, R14
by the model bench and R15 by the column bench. R18 to R20 were found in the benches of the
first landing.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R13
     - serious
     - Once a cell has a layout, benches simulate its extraction, so a fault planted in the
       netlist of a drawn cell changes nothing that is simulated and is never caught.
     - A fault in a drawn cell is a slip in its layout script, which the fault's build
       (``make layout``) draws into the GDS that is extracted. Since R23 every analog block is
       drawn, so the circuit faults live in layout/sh.py and the layout fault in the core's
       bank script.
     - Faults sample_switch_standard_pmos (the sample switch's PMOS drawn without the lvt
       implant, caught by sample_switch_ron at slow), follower_body_grounded (the follower's
       p-well taps on vssa, caught by model_hg_inl, the model's INL from the block
       simulations) and bank_unit_unstrapped (layout, caught by core_gain_ratio), all in
       ``signoff run``.
   * - R14
     - serious
     - Raw held samples differ from a model by the reset switch's injection, 3 to 6 mV at
       vout.
     - Model and transistors each subtract their own dark frame of that gain, with no
       flat-field, and every compared frame sits several percent away from the trip point.
     - Row model_agreement (bench model, every corner): 0.084 % of FS at tt, 0.080 % at slow and
       0.090 % at fast (``signoff sim signoff/cradig.toml model`` at each corner, extracted
       core). The model carries the measured switch charge of 0.46 to 0.53 fC at vref.
   * - R15
     - serious
     - Eight channels' cascode gates on shared bias branches settle in 10 to 15 us.
     - Each channel's OTA makes its own ncas and pcas from mirrored nb and pb current, so a
       column shares only nb and pb. The wake-up count is judged on the column's frames from
       ready.
     - Rows column_wakeup and column_dark_error (bench column of signoff/column.toml, one
       frame, tt, in CI), the two-frame bench column_long in the make targets column-tt and
       column-slow (doc/column_tt.md, doc/column_slow.md), and row wakeup for the lone channel
       at every corner.
   * - R16
     - serious
     - Drawn as three leaf cells, the wires joining bank, switches and comparator would
       never be extracted, while each femtofarad from vout to vg lowers the ratio by 0.8%.
     - layout/core.py draws one top cell, cradig_core, with the three blocks and their
       wiring. Only cradig_core is a listed cell, in both configurations.
     - Rows core_gain_ratio (signoff/core.toml) and gain_ratio (signoff/cradig.toml), both on
       the extracted core. ``signoff extract signoff/core.toml cradig_core`` gives 1.38 fF
       from vg to vout, of which about 1.16 fF is the plate term that every unit carries.
   * - R17
     - serious
     - At a DC operating point the gain latch is bistable and the offset caps float, so .ac
       and .noise could run with S1 and S2 half on. A scratch run of the loop bench with the
       core in place and only .nodeset found both latch nodes at 0.75 V in every copy,
       because ngspice fell back to gmin stepping and dropped the nodesets.
     - The loop and noise benches set the latch with .nodeset on xswitches_low_gain and
       xswitches_high_gain, which the core's top cell labels, and hold low_gain for DC alone
       through 1e12 H from a rail. Both nodes are printed.
     - Rows loop_gain_latch (every corner) and noise_gain_latch (tt) fail unless both nodes
       sit at their rails in the intended gain.
   * - R18
     - serious
     - The noise and loop benches built their own copy of the integrator (a different reset
       switch, an ideal 0.15 pF for the comparator), so they would never see the drawn core.
     - Both instantiate cradig_bias, cradig_ota, cradig_core, the channel's vout loads
       (cradig_load, which the channel itself uses) and cradig_sh as the hold.
     - Benches loop and noise in ``signoff run signoff/cradig.toml``.
   * - R19
     - minor
     - The offset bench fed nb from an ideal 1 uA source and a bench mirror.
     - nb comes from cradig_bias, and the bench drives the whole core's vout input through
       1 kOhm and reads each strobe's decision at cmp, the comparator's output in the core.
     - Row comparator_offset on the extracted core.
   * - R20
     - serious
     - At t = 0 of the whole-channel benches the co-simulated outputs are still 0, so the
       operating point has pd = 0 and rst = 0, vout at 1.80 V, and the first pd edge kicks
       vout to 1.98 V.
     - The co-simulation wrapper gives pd inverted and its bridge maps 0 to vdig, so the
       operating point is the powered-down state that the sequencer's reset gives.
     - A scratch deck of the sequencer alone read pd = 1.8 V at t = 0 and 0 V after the
       release; benches frame, wakeup and supply start from it.

Review of the low-noise mode, the drawn channel and the CPU budget
------------------------------------------------------------------

The plans for a low-noise mode, for drawing the rest of the channel and for the CPU budget
were read against the landed netlists, benches and run records. R24 was closed by the cuts of
the CPU budget, which the drawn channel now exceeds again, and R21 and R22 by the low-noise
mode and its frame bench. R23 and R25 were
closed by drawing the S/H and the channel.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R21
     - serious
     - In low-noise mode with smp rising at cycle 10, the hold still carries the last
       frame's signal and kicks vout by about 45 mV. With 8 pF on vout the high-gain loop
       leaves 5.7 to 7.4 % of that kick at the reset sample, 2,100 to 3,000 e- that follow the
       last frame.
     - smp rises at cycle 12, while rst is still high and the loop has unity feedback. The
       low-noise frame is 217 cycles.
     - Row lownoise_memory of the frame bench at every corner. After its standard frames the
       bench runs six low-noise frames back to back, and compares the dark frame after a
       1.1 nA frame near high-gain full scale with the dark frame after it, signal minus reset
       sample at vout, within 0.1 mV. It reads 0.019 mV at worst, at slow (``bash .ci/run`` on
       cb36745).
   * - R22
     - serious
     - A low-noise row holding the charge read with the nominal unit at every corner can
       only fail, because the unit moves about 11 % with the capacitor corner.
     - The absolute charge is held at tt alone. At every corner each low-noise frame is held
       to a standard-mode frame of the same current, scaled by 47.5/50, within 2 %.
     - Rows lownoise_charge (tt) and lownoise_vs_standard (every corner) of the frame bench,
       which runs the low-noise frames after the standard frames of the same currents in one
       run. They read 1.59 % at tt and 1.49 % at worst, at slow (``bash .ci/run`` on cb36745).
   * - R23
     - serious
     - Both circuit faults patch the S/H's schematic. Once the S/H is drawn, every bench
       simulates its extraction, neither patch changes a simulated device, and CI fails.
     - The S/H's faults move into its layout script (build = "make layout") in the change
       that draws it, still aimed at sample_switch_ron and model_hg_inl.
     - tests/faults/sample_switch_standard_pmos.patch and follower_body_grounded.patch are
       patches of layout/sh.py with build = "make layout" in signoff/cradig.toml, each
       caught by its row in ``signoff run signoff/cradig.toml``.
   * - R24
     - serious
     - The CPU table dated from the first landing while CI measured 210 to 224 CPU-minutes,
       and the planned work adds more, against 120 minutes on a two-core machine.
     - The frame bench's 200 us hold gap moved to the S/H bench, the offset bench searches
       over strobe decisions instead of a slow ramp, and the whole-channel benches with the
       co-simulated sequencer keep trtol at 7 through xtrtol. Each cut was compared with the
       figures of the run before it (doc/design_notes.md).
     - ``bash .ci/run`` on a clean clone of 12d676a: 1237 s of wall time and 127 CPU-minutes.
       With the low-noise mode, 170 CPU-minutes on cb36745, on a day when the machine ran
       slower, and 110 CPU-minutes on 0f6a25f, which differs from it only in documents. With
       the drawn leaves and channel, 192 CPU-minutes on ed9ad35 after the reltol and OTA cuts,
       over the budget and listed in signoff/pending. Each bench's minutes are in the README.
   * - R25
     - serious
     - The channel's own configuration takes netlist/cradig_channel.spice as its LVS
       reference, which LVS refuses while it holds ideal wire loads, and capacitors to ground
       alone drop the vout-to-vg coupling, 0.8 % of ratio a femtofarad.
     - The channel netlist holds no ideal element, and the wiring reaches the models
       configuration as parasitics written from the channel's extraction or as the extracted
       channel itself, chosen by measurement.
     - signoff/cradig.toml and signoff/column.toml list the extracted channel, which every
       bench that places a channel simulates. signoff/channel.toml's LVS matches the channel
       netlist, and its ratio reads 31.922 at tt, as does the ratio bench of
       signoff/cradig.toml with no mismatch (``signoff sim signoff/cradig.toml ratio --corner
       tt --samples 0``), whose 30 samples span 31.861 to 31.974 at 3 sigma (``bash .ci/run``
       on ed9ad35).
