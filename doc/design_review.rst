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
keeps each finding, its severity, the fix and the test or run that covers it. Results are
from the schematic netlists in `signoff run signoff/duiband.toml` unless stated otherwise.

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
       (block mismatch runs of 24 and 25 samples at tt, outside CI).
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
     - Not built yet. Listed as crossings in signoff/pending.

3. Observations from block runs
-------------------------------

The block sizing runs (scratch benches at tt, ss and ff, outside CI) left the following
points, none of which fails a row. They are to be checked again when the corners are
closed.

- The n-well capacitance of s1 and s2 is not in the estimated wire loads of ota_core.
  Extraction of the drawn core will include it.
- At out = 0.12 V, the lower edge of the window, the output conductance of the mirrors
  rises to 1.6 to 14 nS, so the OTA gain falls to about 20 to 25 dB there. The headroom
  bench keeps bp at 0.186 V and lp at 0.213 V or above at slow_cold.
- The divide-by-2 mirror's NMOS pole is 200 kHz at ff and 70 C, exactly on its floor.
- The mirrors give 2.5 to 5 mV of systematic offset, because the d2 output drain sits
  near 1.0 V and the d1 output at 0.28 V.
- Below 0.1 V the OTA output stage adds 65 to 105 fF to rect. The envelope rise did not
  suffer at any CI corner.
