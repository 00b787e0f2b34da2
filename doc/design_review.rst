.. ------------------------------------------------------------------------------
.. design_review.rst
.. Design review findings and their coverage
.. ------------------------------------------------------------------------------

Design review
=============

1. Findings
-----------

The plan was reviewed against the specification before any design work, by working
concrete failing cases through it by hand and with small numerical models. The table
keeps each finding, its severity, the fix and the test or run that covers it. Results in
sections 1 and 2 are from the schematic netlists of the first cut in
`signoff run signoff/duiband.toml`, unless stated otherwise. The README gives the figures
of the present revision.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - id
     - severity
     - failing case
     - fix
     - covered by, result
   * - R1
     - high
     - At the first design point (pair IC near 1.3) the Gm deviation at +-150 mV was 10 to
       11 %, and Gm_core was not the 0.2 I_B/(n U_T) assumed, which put f0 near 1.5 kHz.
     - Pair near IC 2, diffuser ratio from a simulated sweep, equal unit widths, each
       diffuser in the well of its gate's pair device, C sized from simulated Gm, vcm
       0.28 V.
     - `make ratio-sweep`: ratio 0.2 gives 1.98 % and 107 nS at tt. gm bench: 2.01 %
       (tt), 2.75 % (slow_cold), 1.23 % (fast_hot). C1 and C2 resized to 8.5 pF, f0
       994 Hz at tt. headroom bench at slow_cold: least leg V_SD 187 mV over 10 samples.
   * - R2
     - high
     - A divide-by-4 peak OTA must lift its output by about 1 V each half cycle, and the
       envelope rise fell to 44 to 52 mV at the CI corners.
     - Peak OTA undivided, diode-connected NMOS rectifier, rect under 50 fF, leak near
       50 pA, target 60 mV.
     - burst bench at every corner: 92.3 mV (tt), 69.1 mV (slow_cold), 74.8 mV
       (fast_hot). rect is 21 fF at idle (peak_hold sizing run, tt).
   * - R3
     - medium
     - Off-band tones give bp inside the detector's dead zone, so the rejection could be
       noise, NaN or a crash. The ring-down never reached 1 mV of vcm because bp idles
       off vcm.
     - Response is the crest over the last period minus the idle level, floored at 1 mV,
       and printed as a bound at the floor. Ring-down is taken against bp's own idle
       level.
     - tests/test_measurements.py and tests/test_post.py (zero, negative and 1 mV rises,
       offset baseline). burst and ringdown benches at every corner: rejection 12.4 dB
       at worst, ring-down 3.82 ms at worst.
   * - R4
     - medium
     - Output stages dominate noise, about 400 uV with divide-by-4 and 8.
     - Loop OTAs divide by 2 and 4, output devices with area for flicker noise.
     - noise bench at tt: 224 uV rms with 8.5 pF. The largest contributors are the
       NMOS mirror devices of OTA_Q, OTA_IN and OTA_I, about 35 uV each.
   * - R5
     - medium
     - The burst bench needs about 100 ms of transient, and faults on burst rows would
       push CI past 30 minutes.
     - Three 20 ms tones, each from the operating point in one deck. Faults aim at gm,
       ac and model benches.
     - burst bench timed: 32 s at tt, 30 s at slow_cold. Whole sign-off run 54 s and
       77 s in two runs of .ci/run on 8 cores. Faults are not written yet
       (signoff/pending).
   * - R6
     - medium
     - Q loss from g_out is -6 g_out/Gm, bp carries more parasitic capacitance than lp,
       and two 60 kHz mirror poles gave 1.4 deg per OTA, so Q reached 2.18 to 2.33.
     - C2's MIM larger by the parasitic difference, NMOS mirror poles at least 200 kHz,
       turn-around at least 100 kHz, gain 40 to 60 dB.
     - ac bench: Q 1.966 to 1.992 over the corners. ota_char bench at every corner:
       phase -0.39 to -0.48 deg at 1 kHz, gain 39.9 to 40.3 dB (divide by 2) and 42.3
       to 42.5 dB (divide by 4).
   * - R7
     - medium
     - At slow_cold the window [0.12, 0.44] V around vcm = 0.30 V left 5 mV at the top,
       and lp plus the offset shift exceeded it.
     - vcm 0.28 V, excursion budgeted at the highest Q, offset target 25 mV for both
       divisions.
     - headroom bench at slow_cold with 10 mismatch samples: leg V_SD 187 mV, lowest bp
       0.186 V, lowest lp 0.213 V. offset bench: both divisions in CI.
   * - R8
     - low
     - OTA_FB with lp on its non-inverting input makes the loop positive, and bp and lp
       latch to a rail.
     - Pin table for every OTA. OTA_FB takes lp on inn.
     - ac bench stops with an error unless bp and lp idle within 50 mV of vcm
       (tests/cases/ac_latched). Idle at tt: bp -5.8 mV, lp +13.6 mV.
   * - R9
     - low
     - Offset terms gave 26 mV at 3 sigma with the turn-around carrying I_B/m.
     - Divisions 2 and 4 double the turn-around current.
     - offset bench, 50 samples at tt: 35 mV (divide by 4) and 24 mV (divide by 2) at 3
       sigma about the mean. The 50 mV limit is met, the 25 mV target is not
       (doc/failures.rst).
   * - R10
     - low
     - The slew condition assumed I_B/Gm_core of at least 150 mV.
     - Slew target 2 I_B/m at least 2.5 Gm x 0.1 V.
     - ringdown bench at every corner: 3.82 ms at worst against 10 ms.

2. Findings of a second reading
-------------------------------

A second reading of the plan against the specification raised five more cases. The first
four held and were mended. The fifth concerns work that is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - id
     - severity
     - failing case
     - fix
     - covered by, result
   * - R11
     - medium
     - env was promised as vcm plus the envelope, but the offsets of OTA_I and the peak
       OTA spread its idle level by about as much as its response, so no fixed threshold
       against vcm works.
     - env is defined as its own idle level plus the envelope, and the classifier stores
       the idle level. The 3-sigma idle spread is stated in the port table.
     - Row envelope_idle_spread (ac bench, 20 samples at tt): -31.9 to +29.6 mV against
       vcm, held within +-50 mV.
   * - R12
     - medium
     - No row showed that env falls after a burst, so a leak 50 times too small would
       keep the classifier awake.
     - The 1 kHz run continues 40 ms after the tone, and a row limits the time until env
       stays within 5 mV of its idle level.
     - Row envelope_release (burst bench, every corner): 17.4 ms at worst against 30 ms.
       tests/cases/burst_held fails the measurement.
   * - R13
     - medium
     - Tap and local-diode mismatch moves the Gm of one OTA against another and so Q,
       which no mismatch run saw.
     - Mismatch run of the ac bench with Q and f0 held at mean +- 3 sigma. Taps and legs
       sized for about 1 % sigma.
     - Rows quality_factor_mismatch and centre_frequency_mismatch (20 samples at tt):
       Q 1.807 to 2.120, f0 948 to 1044 Hz. Tap sigma 1.03 % and leg sigma 0.93 %
       (block mismatch runs of 24 and 25 samples at tt, outside CI). The rows now run
       at three corners with 30 samples (R16).
   * - R14
     - medium
     - The peak detector is a feedback loop whose stability was never shown, and a
       source-follower rectifier would ring with about 7 deg of margin.
     - Diode-connected NMOS rectifier, and a step bench at every corner.
     - Rows peak_loop_overshoot and peak_loop_settling (peak_step bench, every corner):
       no measurable overshoot, settling 0.54 ms at worst.
   * - R15
     - medium
     - The crossings were planned after the corners were closed and the core drawn, so a
       miss at fast and hot with low supply would force a redraw.
     - The crossings run before the corners count as closed and before the OTA core is
       drawn, and again on the extracted core.
     - `make crossings` (R18), run on the schematic and on the extracted core before and
       after f0 was re-centred. Every row is met at all ten crossings.

3. Review of the corners and the drawn core
-------------------------------------------

The plan for closing corners, crossings and mismatch and for drawing the OTA core was
reviewed in the same way, with the figures of the schematic at that time (ac bench with
20 mismatch samples). Results are from the run named in each row. "Extracted" means the
drawn ota_core, extracted by Magic, in every OTA of the channel.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - id
     - severity
     - failing case
     - fix
     - covered by, result
   * - R16
     - high
     - The f0 mismatch row ran at tt only. Its 3-sigma high end was 1264.2 Hz at fast_hot
       and 1256.2 Hz at ff, 1.98 V, 0 C, low R and C, against 1250 Hz.
     - The supply term of Gm removed (R17). The rows of f0, Q and idle env mismatch run at
       tt, slow_cold and fast_hot with 30 samples. C1 and C2 scaled together by 1.0033 in
       area, the ratio that gives equal margins to the highest and lowest 3-sigma ends
       over the corners and crossings of the extracted core (ac bench, 30 samples,
       before the change: 1223.4 Hz at ff, 1.98 V, 0 C in the crossings record of commit
       8654ca9, and 771.0 Hz at slow_cold in sign-off).
     - Rows centre_frequency_mismatch, quality_factor_mismatch and envelope_idle_spread
       at three corners (signoff run at commit a3f23ea, extracted): f0 768.6 Hz at
       slow_cold to 1200.8 Hz at fast_hot. doc/records/crossings.txt: highest end
       1219.6 Hz (ff_1v98_0c), lowest 769.9 Hz (ss_1v98_0c).
   * - R17
     - high
     - The MIM's own corners move f0 by +12.5 and -10 %, which leaves the transistors a
       few per cent. Gm rose 4.6 % from 1.62 to 1.98 V at fast_hot. Moving the pair toward
       weak inversion would raise the Gm deviation at +-150 mV from 3.2 % to about 12 %
       and buys little tracking.
     - The pair stays near IC 2. Legs, local diode, bias taps and the mirrors' turn-around
       are cascoded (doc/failures.rst, entry 7). The f0 mismatch comes about 90 % from
       the mirrors, and the area that would cut it breaks the phase row (entry 9), so
       the sizes stay.
     - gm bench with `--at vdd=1.62,1.98`: +0.15 % at fast_hot, +0.17 % at tt, +0.19 % at
       slow_cold (schematic). gm_flatness (signoff run at commit a3f23ea, extracted):
       0.91 % at tt, 1.36 % at slow_cold.
   * - R18
     - medium
     - The crossings had never run, and ff at 0 C already missed the f0 mismatch row.
     - `make crossings` runs gm, ota_char, ac with 30 mismatch samples, headroom with 10,
       startup and supply at ten crossings of process, supply, temperature and R and C,
       through a scratch configuration in build/crossings, and writes a record with its
       generator, commit and view.
     - doc/records/crossings.txt (extracted, commit a29f02b) and
       doc/records/crossings_schematic.txt (commit a3f23ea, same circuit): no miss.
   * - R19
     - medium
     - ota_core had no substrate port, so the n-well capacitance that Magic extracts had
       nowhere to land, and deleting the core's wire loads would also have dropped the
       itap, d1 and d2 routes that lie outside the drawn cell. Capacitance on s1 and s2
       gives phase lead and lowers Q slightly. A larger move would mean a wiring fault.
     - vss port and substrate tap on ota_core. The routes outside the cell stay as
       estimated loads in spice/wire_ota.spice at the ota_divN level.
     - signoff/ota_core.toml: drc, lvs (32 devices, 7 ports) and pex pass, s1 and s2 carry
       20.3 and 21.8 fF to vss (extracted). Extracted against schematic (`signoff sim`, no mismatch):
       Q -0.07 to -0.09 %, ota_char phase 0.020 to 0.029 deg of lead at the three
       corners (README, section 4).
   * - R20
     - medium
     - The divide-by-4 offset samples had a mean near 6.5 mV and the divide-by-2 near
       4.4 mV, a systematic offset that a symmetric core should not have.
     - The cascoded turn-around and mirror tops of R17 (doc/failures.rst, entry 8).
     - offset bench with no mismatch (schematic): 0.92 and 1.31 mV at tt, 1.17 and 1.66 mV
       at fast_hot. Rows ota_offset_corners and ota_offset_div2 hold both 3-sigma ends at
       three corners (signoff run at commit a3f23ea, extracted): -36.0 and +30.9 mV at
       worst.
   * - R21
     - medium
     - With the core drawn, a circuit fault patched into its generator or schematic alone
       never reaches the extraction that is simulated, and rebuilt or lvs would catch it
       instead of the row it is aimed at.
     - The planted diffuser fault patches the layout script, the generator and the
       schematic together, so lvs still matches and the extraction carries it.
     - faults check of signoff/duiband.toml (signoff run at commit a3f23ea, extracted):
       diffuser_single_unit caught by gm_flatness, 23.2 to 29.7 % over the three
       corners. The well fault of signoff/ota_core.toml is caught by lvs.

4. Review of the model and the datasheet plan
---------------------------------------------

The plan of the channel model and the datasheet was reviewed by reading and hand
calculation on the sign-off data of the extracted channel, and by a scratch run of the
burst deck with a 250 mV tone at tt. Results below are from `signoff run
signoff/duiband.toml` at commit 12173b5 (extracted core) unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - id
     - severity
     - failing case
     - fix
     - covered by, result
   * - R22
     - high
     - The OTA law had no output limit. In each negative half of a 100 mV tone the model's
       rect would head for about -60 V where the transistors stop near 0 V, and the crest
       of rect would fall short by 8.7 % at 1 kHz and 51 % at 4 kHz. A forward-only
       rectifier and a leak taken from the stack alone made the release 19 % long at
       fast_hot.
     - The OTA's source and sink halves each fall to zero at their rail, as 1 - exp(-x/V),
       with V fitted from the held-output sweep from 0 V to vdd (23 to 33 mV). The
       rectifier is a weak-inversion law with a forward and a reverse term. The leak is
       the total discharge of env with rect at vss over 0 to 0.75 V, less the
       rectifier's own reverse current.
     - model bench, peak detector alone on a 5 ms, 1 kHz tone: env_err_pct 0.17, 0.20 and
       0.12 % at tt, slow_cold and fast_hot (row at most 10 %). The release and the
       250 mV tone are compared with transistor runs in doc/records/envelope_amplitude.txt.
   * - R23
     - high
     - A tanh fit over +-150 mV is ill-posed, because Gm there is flat or rises with the
       input, so the fit runs to its bound and puts the plateau eight times too high.
     - Gm0 is the slope at zero. The law imax tanh(p(v)/imax), p odd to the fifth power,
       is fitted in the atanh domain over +-0.6 V, and imax is the measured plateau,
       which must have flattened to within 5 % over the last 100 mV. A fit at a bound, a
       p that is not monotonic or a residual over 2 % rms or 4 % peak of imax is refused.
     - tests/test_fit.py: compressive and expansive curves recovered within 1 %, a
       swapped sign, a short sweep and a missing plateau refused. Model bench: the
       plateau of ota_div1 is 39.9, 35.4 and 45.4 nA at tt, slow_cold and fast_hot, and
       the law's residual is at most 1.42 % rms (slow_cold).
   * - R24
     - medium
     - Counting units of one size misses C2's 14.02 um trim unit and moves f0 by -4.3 or
       +2.3 %, and the planned load estimate was twice the data.
     - Each distinct cap_mim_m3_1 size is simulated at the corner and counted by its
       instances in the netlist (duiband/netlist.py), and each OTA's C_in and C_out come
       from its admittance at 1 kHz. The bench prints the node capacitances beside
       Gm / (2 pi f0) of the transistor run.
     - model bench: f0_err_pct 0.79, 0.71 and 0.81 % at tt, slow_cold and fast_hot (row at
       most 5 %). The geometric mean of the node capacitances is 9.07 pF against 8.98 pF
       from Gm / (2 pi f0) at tt, so the model's f0 is about 0.8 % low at every corner.
   * - R25
     - medium
     - The leak is a constant current, so the release grows with the envelope, and at the
       250 mV overload bp swings outside the +-0.12 V window of the port table. Neither
       is a row, and a classifier must know both.
     - The port table gives bp's overload swing, and the datasheet gives the release
       against amplitude from the model record, with a transistor point at 250 mV.
     - doc/records/envelope_amplitude.txt (make model-records); doc/datasheet.rst,
       sections 2 and 9.

5. Observations from block runs
-------------------------------

The block sizing runs (scratch benches at tt, ss and ff, outside CI) left the following
points, none of which fails a row.

- The n-well capacitance of s1 and s2 was not in the estimated wire loads of ota_core.
  The extraction of the drawn core now carries it (R19).
- At out = 0.12 V, the lower edge of the window, the output conductance of the mirrors
  rises to 1.6 to 14 nS, so the OTA gain falls to about 20 to 25 dB there. The headroom
  bench keeps bp at 0.173 V and lp at 0.196 V or above at slow_cold (signoff run at
  commit a3f23ea, extracted).
- The divide-by-2 mirror's NMOS pole was 200 kHz at ff and 70 C, exactly on its floor,
  before its tops were changed to 2/2 um. The ota_char phase rows hold the result.
- The mirrors gave 2.5 to 5 mV of systematic offset before their turn-around was
  cascoded (R20).
- Below 0.1 V the OTA output stage adds 65 to 105 fF to rect. The envelope rise did not
  suffer at any CI corner.

6. Review of the bank plan
--------------------------

Before the three-channel bank was built, its plan (three channels an octave apart on one
bias tree, and the model law over every crossing) was reviewed by reading and hand
calculation on the landed sign-off data of the channel. R26 and R30 come from runs on
the landed channel: the model bench at sf, 1.62 V, 0 C, high R and C, outside CI; a DC
sweep of one pfet_01v8 and a gm sweep in 0.1 mV steps at tt.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - id
     - severity
     - failing case
     - fix
     - covered by, result
   * - R26
     - high
     - The model bench fails at sf, 1.62 V, 0 C, high R and C with "fitted p(v) is not
       monotonic". The plateaus of ota_div1 there are 36.3 and 32.2 nA, and the odd
       law's a5 turns negative (-2098 nA/V^5). The model had been fitted only at the
       three CI corners.
     - The law keeps imax tanh(p/imax) with a p whose slope is a sum of squares, so it
       cannot fold, and `make crossings` runs the model bench at all ten crossings.
     - doc/records/model_crossings.txt (`sweeps/crossings.py --model`, commit 7fd2d12,
       extracted core): every model row met at all ten crossings, f0 within 0.64 to
       0.89 %, Q within 1.40 to 2.28 %, envelope within 0.11 to 0.19 %.
   * - R27
     - high
     - ch500 with duiband's leak scaled by its f0 alone ripples about 8.5 mV on an 86 mV
       rise at fast_hot (hand calculation of the review from duiband's ripple at
       fast_hot, extracted core), inside 0.1 mV of the attack's 10 % band, and with a leak that
       is nearly constant, ripple times release is T times the rise (190 mV ms at
       500 Hz), so no one leak meets ripple, attack and a 30 ms release with margin.
     - Constant-Q envelopes: each leak scales with its channel's f0, the release row is
       30 periods of the centre, and ripple is held under 7 % of the rise. The discharge
       of env that is not the stack was measured first (bench bank_leak, 2.5 pA at
       fast_hot, schematic). A stack of 60 W=2 units then lost 16.1 pA through its own
       junctions at fast_hot (41.2 pA in at its top, 25.1 pA out at its bottom;
       doc/records/leak_stack.txt, `make leak-stack`, commit 0fef4e6, kit devices
       alone), so ch500's stack is 36 units of W=1 (doc/failures.rst, entry 19).
     - bank tone benches at the three corners, ripple, attack and release of each
       channel (README, section 7).
   * - R28
     - medium
     - The short plateau of R26 is a leg squeezed by the driven gate, not a property of
       the sign of v_d. OTA_Q and OTA_FB take their signal on inn and the peak OTA
       moves both inputs, so one plateau for each sign compresses the wrong half and
       mirrors the 250 mV overload at low supply, while an AC-only check still passes.
     - A leg factor of each gate's level, fitted from an inp-driven and an inn-driven
       block sweep; a 250 mV, 1 kHz tone compared with the transistors at sf, 1.62 V,
       0 C.
     - tests/test_fit.py (compression on one input only, swapped inputs refused);
       doc/records/model_crossings.txt at commit 7fd2d12: rise -1.8 %, attack +0.3 %,
       release -0.6 %, bp extremes within 1.9 % of the swing. The model's ripple there is
       44.9 % short and is listed as a miss (doc/failures.rst, entry 17, and
       signoff/pending).
   * - R29
     - medium
     - With two plateaus, the output halves 0.5 imax (1 +- t) switch imax at p = 0, and
       with rect held at vss the current jumps by about 2 nA as bp - env crosses zero,
       more than the 1.1 nA that lifts rect.
     - Both halves are built about one standing current, (I_s + i)/2 and (I_s - i)/2,
       each cut off at its rail.
     - tests/test_fit.py: unequal plateaus, output continuous at each rail, halves
       balanced away from the rails; model bench, peak detector alone: envelope within
       0.12 to 0.20 % at the three corners (commit 9ab93b1).
   * - R30
     - medium
     - The Gm curve has a cusp at zero (0.0060 to 0.0073 %/mV in \|v_d\| on both sides,
       ota_div2 at tt, schematic, doc/records/pfet_kink.txt),
       from the g_ds kink of the kit's pfet_01v8 at V_DS = 0 where the diffusers rest,
       and the HD3 figures of -72.7 to -86.3 dBc (hd3 bench at the three corners,
       extracted core, README section 3) rest on it. The env port's load had no
       bound on leakage.
     - The datasheet says that HD3 under about -60 dBc is not resolved by the kit's
       model, explains the cusp, and gives env's allowed load.
     - doc/datasheet.rst, sections 2, 4 and 6.1; doc/records/pfet_kink.txt (`make kink`,
       commit 94d1da5, schematic).

The review reported R27 to R29 as faults and no others; R26 and R30 come from the runs
named above. The review was not asked to confirm the rest of the plan.

7. Review of the drawn-leaves plan
----------------------------------

Before the leaves were drawn, the plan for drawing them (every leaf by a short Magic
script, with its LEF, signed off in a configuration of kind analog and put back into the
channel and the bank) was reviewed by reading the plan, the generators, the levels above
and the sign-off configurations, with hand calculation. R33 adds a run of bank_ac at tt
with and without its separate operating point. The mirror rows name the CI run of commit
fae5efb, and R32 and the bias and hold rows of R34 the CI run of commit 217e6c2,
unless stated otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - id
     - severity
     - failing case
     - fix
     - covered by, result
   * - R31
     - high
     - mirror_leg_order patched only mirror_gen.py and the schematics. Once the mirrors
       carry a layout key, the channel simulates the unpatched drawing: lvs refuses the
       patched schematic, or the model's Q stays near 2.01 and spec:model_quality_factor
       is missed.
     - layout/mirror.tcl holds the diode legs' and the output legs' series depth and top
       count as separate numbers, as mirror_gen.py does. The patch changes both and the
       schematics, and its build is ``make -B netlists generated mirror-layout model``,
       which redraws the mirrors alone.
     - faults stage of ``signoff run signoff/duiband.toml``: the model's Q is 2.930 to 2.949 over the
       three corners against 2.4, with the mirrors simulated from the patched drawing. The patched
       copy's mirrors pass drc and lvs (``signoff run signoff/mirrors.toml --only
       drc,lvs`` in a copy with the patch applied, commit bea8365).
   * - R32
     - high
     - A peak hold alone, with vbn from a fixed source, cannot pass a droop row at three
       corners: a fixed gate voltage lets the stack current rise about nine times at
       fast_hot (about 45 mV a period against the 10 mV ripple row) and fall to about a
       tenth at slow_cold (0.5 mV a period against the 2.2 mV that the 30-period release
       needs).
     - The hold_droop bench takes vbn from a drawn tree under the 10 nA PTAT reference,
       as the channel does, so the leak is a ratio of the stack to the diode. The trees
       and the holds share signoff/bias_hold.toml.
     - hold_droop rows at tt, slow_cold and fast_hot, extracted: 3.09 to 6.61 mV (500 Hz, 2 ms),
       4.06 to 7.38 mV (1 kHz, 1 ms, on either tree) and 3.30 to 5.71 mV (2 kHz, 0.5 ms)
       against at least 2.34, 2.25 and 2.12 mV and at most 10 mV; over 30 mismatch
       samples at slow_cold and fast_hot, 3.01 to 7.64 mV at 3 sigma.
   * - R33
     - medium
     - Nine more extracted cells, fault builds that redraw every layout and the bank's
       93 AC runs with parasitics would push CI past 30 minutes. One bank_ac run took
       37.7 s at tt, 16 s of it a separate operating point.
     - bank_ac keeps the operating point of its AC analysis (keepopinfo) and writes the
       idle levels that catch a latched loop from it. Each fault builds its own layout
       family alone (core-layout, mirror-layout).
     - CI run: the bank's sign-off took 1022 s and 7869 CPU-s, and set-up,
       tests and the bank 7889 CPU-s against 8060 before the mirrors were drawn; the
       whole CI 1242 s and 9211 CPU-s. signoff/mirrors.toml took 9 s. A second CI
       run (commit ef95c56) took 8717 CPU-s for set-up, tests and the same bank, and
       10101 CPU-s (2.81 h) in all, over the bank's budget. The drawn mirrors slow each
       bank run (doc/failures.rst, entry 22), and every deck but the noise decks now
       solves with KLU. With every leaf extracted, the CI run of commit 217e6c2 took
       754 s and 5777 CPU-s for the bank, 5797 CPU-s for set-up, tests and the bank,
       27 s for signoff/bias_hold.toml, and 993 s and 7138 CPU-s (1.98 h) in all. README
       section 8 gives each configuration's wall and CPU time.
   * - R34
     - medium
     - A DC division row passes on any mirror that passes lvs, since lvs holds sizes
       within 1 % and extraction adds only capacitance and junctions.
     - signoff/mirrors.toml judges the phase of I(out) behind I(d2) - I(d1) of each
       mirror at the highest centre frequency that uses it (2 kHz for divide by 1 and 2,
       1 kHz for 4, 500 Hz for 8). Each limit is the schematic's phase at fast_hot less
       0.5 deg, the lag that each loop OTA of ch2k may add before its Q over mismatch
       reaches 2.4.
     - mirror_phase rows at tt, slow_cold and fast_hot: -1.02 to -1.10, -1.20 to -1.28,
       -0.60 to -0.64 and -0.51 to -0.55 deg for divide by 1, 2, 4 and 8, against -1.5,
       -1.65, -1.05 and -1.0 deg. The drawing adds
       0.04 to 0.09 deg to the schematic's phase.
   * - R34
     - medium
     - A bias tree's tap-current row passes on any tree that passes lvs, and so would a
       peak hold's DC leak row.
     - signoff/bias_hold.toml judges what the drawing changes: the start-up of every tap
       after a 100 us ramp of vdd and iref, each tap into a core-like pfet_01v8 diode,
       against the 2 ms start-up rows, since the gate lines' capacitance sets it; and each
       hold's droop in one period with its extracted stack junctions (R32).
     - tree_startup rows, extracted: 0.055 to 0.097 ms (bias_tree) and 0.230 to 0.344 ms
       (bias_bank) over the three corners, against 2 ms; the schematic gives 0.053 to
       0.096 and 0.225 to 0.337 ms. The hold rows of R32. The planted fault
       tap_source_open (one tap unit's source strap left out) is refused by lvs on both
       trees.
   * - R35
     - low
     - Deleting a drawn leaf's wire file also deletes routes that lie between leaves.
     - The wire files of the mirrors held only the routes across their own leg arrays,
       which the extraction now carries, so they are removed. wire_ota keeps the tap
       route and the drain routes from the core to the mirror in each ota_divN. The three
       wire_peak_hold files are replaced by spice/wire_peak.spice in each peak detector,
       which keeps rect's 40 um run from the peak OTA (3.5 fF) and env's 40 um run to the
       OTA's input (3.5 fF), while the 21 fF estimated over the hold array goes with the
       drawing. wire_bias_tree and wire_bias_bank keep iref's pad route (4 fF) and vbn's
       run to the leak stacks (10 fF, 30 fF in the bank) in the level above.
     - spice/ota_div1.spice to ota_div8.spice, spice/peak_detector*.spice and the wire
       files, read for this review; the ac, ota_char and bank rows on the extracted
       mirrors in the CI run of commit fae5efb, and every row of duiband and the bank on
       every leaf extracted in the CI run of commit 217e6c2.

The review reported R31 to R35 and no others; it was not asked to confirm the rest of the
plan. It checked that Magic's 30 um limit on a MIM side is only a parameter check that the
device generator does not call, which matters to the hold units of the peak holds.

8. Review of the modes plan
---------------------------

Before the modes were built, their plan (channel enable, a trimmed comparator on each
envelope and the wake logic) was reviewed by reading it with the bank's netlists,
generators, configuration and README table, and the kit's Liberty, by hand calculation;
nothing was run for the review. The rows name the runs that cover each finding in the
build of the mode leaves, or "with wake_ctrl" where the covering run needs the logic.
Figures of signoff/modes.toml come from two sign-off runs of it in the working tree: the
comparator's rows and the supply at slow_cold and fast_hot from the run at commit 7eb62f4,
the mode change, settling and tt supply from an earlier run at commit 618acee, whose
comparator differed only in the stacking of its trim feed (README section 7.1). The mode
leaves are schematics in the extracted bank.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - id
     - severity
     - failing case
     - fix
     - covered by, result
   * - R36
     - high
     - A comparator against vcm plus a fixed threshold sits between about -1 and +71 mV
       over env's idle level, whose spread comes from the offsets of OTA_I and the peak
       OTA: it wakes in silence or never.
     - env_cmp carries an 8-bit trim that wake_ctrl will search with the input cut off,
       and the threshold is a ratio of pair units added on top, independent of the
       code.
     - With wake_ctrl: the threshold rows (modes_threshold, 30 samples, three corners)
       stand on signoff/pending. Built so far: the threshold at the default code over the
       muted trip, 33.6, 33.6 and 35.2 mV at tt, slow_cold and fast_hot, 27.8 to 40.3 mV at 3 sigma over 30 samples of the comparator alone (cmp_trim).
   * - R37
     - high
     - bp and lp float while a channel is off; turned on from a rail, the loop's
       overshoot charges env and a false wake follows every enable.
     - chan_gate parks bp at vcm with a follower that draws from the rails, and ties lp
       to bp, while the channel is off; the settling row sets the blanking.
     - settle_after_enable rows (modes_enable: 40 ms off with bp and lp started at the
       rails, then on): ch500 7.1 to 11.3 ms, ch1k 4.0 to 6.6 ms, ch2k 3.2 to 4.5 ms over the three corners, against 60, 30 and 15 ms; bp and lp parked within 3.3 to 7.5 mV of vcm at the
       enable. The enable-in-silence row comes with wake_ctrl.
   * - R38
     - medium
     - Supply limits of the first form did not count iref, the comparators or the gated
       taps.
     - chan_gate gates all six taps; the comparator holds cmp low and its diode off
       while off; the limits of section 11.4.
     - supply and comparator rows (modes_supply, tt): every channel on 1.133 uA, every channel off 17.5 nA, each comparator 14.4 nA at tt (commit 618acee). The three
       single-channel rows miss by 1.3 to 5.3 nA and stand on signoff/pending
       (doc/failures.rst, entry 28). The logic's current comes with wake_ctrl.
   * - R39
     - medium
     - The logic budget of the first form allowed about 40 flip-flops at ff, 100 C,
       where a dfrtp_1 leaks 18 nA, and an ungated clock costs about 24 nA.
     - Count the state first, gate the clock, measure at tt from the netlist.
     - With wake_ctrl (logic_current row, flow's flip-flop count).
   * - R40
     - medium
     - The first form's CI budget broke the 30-minute cap.
     - Rows on one circuit share a run; the comparator's rows run on its block bench;
       budgets of 0.3 CPU-hours for the modes and 3 for the whole CI.
     - README section 8: the modes configuration takes well over its 0.3 CPU-hours, since each bank transient takes minutes (doc/failures.rst, entry 30); the CI time stands on signoff/pending.

9. Review of the drawn leaves
-----------------------------

The nine drawn leaves were reviewed as they landed (commit 12f3195), and the revised modes
plan was read again for faults at mode changes, limits and errors; R41 to R43 and R50 come
from reading and runs of that commit, R44 to R48 from hand calculation, R49 from writing a
bench of the search.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - id
     - severity
     - failing case
     - fix
     - covered by, result
   * - R41
     - high
     - A trim span of +-48 mV left about 5 mV beyond duiband's idle spread (-42.7 to
       +34.5 mV at slow_cold) before the comparator's own offset; ch500 and ch2k were
       never measured.
     - The idle spread of every channel was measured first (bank_ac, 30 samples:
       sigma 13.0 to 13.7 mV at every corner and channel, sample extremes -31.2 to
       +29.0 mV). The span is 8 bits of about 0.6 mV, +-78 to 82 mV at tt, the step at
       most 2 mV.
     - New bank rows envelope_idle_spread_500, _1k, _2k (bank_ac, 3 sigma within
       +-50 mV): the bank_ac mismatch runs made before the mode leaves went in (which add only a gate on env) gave sigma 13.0 to 13.7 mV and sample extremes of -31.2 to +29.0 mV at every corner and channel; the rows' own verdict comes with the first CI run that finishes. trim_span_low and _high (cmp_trim, 30 samples, three
       corners, at least 60 mV from vcm): the 3-sigma end nearest vcm at code 0 is -72.0, -71.8 and -75.7 mV, at code 255 +68.9, +68.2 and +73.0 mV at tt, slow_cold and fast_hot. trim_step (at most 2 mV):
       1.50, 1.46 and 1.58 mV at 3 sigma.
   * - R42
     - high
     - Parking a channel dumps up to 1.6 pC into vcm, which every other channel takes as
       its reference, and vcm was ideal in every bench.
     - The mode benches drive vcm through 1 MOhm with 20 pF. Parking takes its charge
       from the rails through a follower; the OTAs' own vcm charge, the larger part,
       is spread over 2 to 4 ms by chan_gate's soft start (doc/failures.rst, entry 26).
     - mode_change rows (modes_change): env_2k - vcm rises at most 0.58 mV and vcm moves 0.29 to 0.81 mV after either change at the three corners. The datasheet's modes section
       (vcm's charge at a mode change, the highest source impedance) comes with the
       drawing of the mode leaves.
   * - R43
     - low
     - The crossings record predated the drawn mirrors, trees and holds.
     - `make crossings` rerun with every leaf drawn.
     - doc/records/crossings.txt, crossings_schematic.txt and model_crossings.txt at
       commit 12f3195: every row of the channel met at the ten crossings, the model's
       overload ripple the one miss (README section 5).
   * - R44
     - high
     - A search while the band is loud trims to the tone's envelope and leaves the
       channel deaf.
     - mute cuts OTA_IN's tap through its own soft switch; bp's DC is held by OTA_I's
       loop; a search that ends at either end of the span is a failed search (logic).
     - chan_gate block bench: OTA_IN's tap falls to 0.13 to 0.86 pA when muted, vcm
       moves at most 0.17 mV (schematic, three corners). The enable-during-a-tone row
       and the logic bench come with wake_ctrl.
   * - R45
     - high
     - Hysteresis during the search keeps bits wrongly, upwards by up to h.
     - mute turns the comparator's threshold and hysteresis off; each trial's wait is
       set from the comparator's decision time.
     - cmp_trim: the muted ramps up and down about each code cross within twice the
       decision time of each other (a decision time of 66 to 67 us on the 20 mV/ms ramps), and the hysteresis row (mute low)
       gives 13.0 to 13.8 mV at the three corners; over 30 samples its 3-sigma low end is 9.8 mV, under the 10 mV that the row holds at the nominal. The threshold row with wake_ctrl's own search comes with
       wake_ctrl.
   * - R46
     - medium
     - The first mode-change row bounded env alone, allowed 5 mV and passed an instant
       dump into vcm.
     - env_2k - vcm at most 1.5 mV over its value before each change, vcm within 2 mV.
     - mode_change rows: env_2k - vcm rises at most 0.58 mV and vcm moves 0.29 to 0.81 mV after either change at the three corners. The flag clause, with ch2k's trip 20 mV over its
       idle level, comes with wake_ctrl.
   * - R47
     - medium
     - Trim units beside a subthreshold pair move the trip in proportion to absolute
       temperature, while the offsets they cancel do not.
     - A row at a held code over 0 to 70 C.
     - trim_drift_cold and _hot (cmp_drift, tt, 30 samples, codes searched at 27 C for
       env at -45, 0 and +45 mV from vcm): -4.5 to +3.2 mV at 0 C and -3.8 to +4.2 mV at 70 C, 3-sigma ends of the worst target's move.
   * - R48
     - medium
     - en_cfg changed at run time and unsynchronised could set en while blanking and the
       search miss it.
     - Synchronise en_cfg, cal and clr; one synchronised copy feeds everything.
     - With wake_ctrl (logic bench).
   * - R49
     - medium
     - thr is shared, so zeroing it for one channel's search drops every other
       channel's threshold.
     - Each channel's own mute turns its comparator's threshold and hysteresis off;
       thr stays static (env_cmp's mute input).
     - With wake_ctrl (logic bench: a search on one channel while another listens).
   * - R50
     - medium
     - Crossings with every leaf drawn put Q over mismatch at 2.375 at ff, 1.98 V, 0 C,
       1 % from its limit; chan_gate's switches were still to come.
     - The mode leaves touch only itap, never d1, d2 or pd, and move no tail current by
       more than 1 %. The drawn top is to take Q's margin back to 3 %.
     - tap_switch row (modes_supply, every channel on, switches in against shorted):
       1.1e-5 %, 0.0016 % and 5.7e-6 % at tt, slow_cold and fast_hot; the bank's Q rows over mismatch with the mode leaves in: not yet, the first CI run with the mode leaves had not reached them when this was written.
       The 3 % margin comes with the drawn top.
   * - R51
     - medium
     - env and cmp invalid long after power-up or early en; mode-change rows and
       rejections stated without their case and window.
     - README 2, 3, 7, 7.1; datasheet 2, 4, 5.
     - modes_change, burst, bank_tone (last period); no bench holds power-up.
