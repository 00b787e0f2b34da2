.. ------------------------------------------------------------------------------
.. datasheet.rst
.. Datasheet of the duiband channel
.. ------------------------------------------------------------------------------

duiband datasheet
=================

1. Description
--------------

duiband is one channel of a nanowatt Gm-C filter bank in SKY130 (sky130A,
``sky130_fd_pr``). A single-ended audio signal passes a second-order bandpass centred on
1 kHz with a Q of 2, and a peak detector turns the band into an envelope for a classifier
that sleeps until the band carries energy. The channel draws 0.360 uA at 1.8 V and 27 C,
its reference included (supply bench).

Every transconductor is a symmetric-diffuser OTA. The sources of its PMOS input pair are
joined by two triode PMOS diffusers of five pair units each (ratio 0.2), which holds Gm
within 1.4 % of its value at zero over +-150 mV at every corner (gm bench). Series-parallel NMOS unit
mirrors divide the output current by 1, 2 or 4, so C1 and C2 stay near 9 pF. The OTA core
is drawn in Magic, and its extraction is simulated in every OTA.

::

  vin ──▶ OTA_IN ÷4 ──▶ bp ◀── OTA_Q ÷4 (inn on bp)
                        │ ◀──────────── OTA_FB ÷2 ◀── lp   (lp on inn)
                        ├──▶ OTA_I ÷2 ──▶ lp ──▶ lp out
                        ├──▶ peak detector (OTA ÷1, diode rectifier, hold, leak) ──▶ env
                        └──▶ bp out
  C1 (8.5 pF MIM) from bp to vss, C2 (8.5 pF + 0.4 pF MIM) from lp to vss
  iref ──▶ bias_tree ──▶ a 10 nA tap for each OTA, vbn for the leak sink

OTA_IN and OTA_Q set the gain and the damping at bp, and OTA_FB and OTA_I close the
two-integrator loop with C1 and C2. In the peak detector an undivided OTA compares bp with
env and drives a diode-connected NMOS rectifier, which charges four 35 um MIM units on env.
A stack of 30 NMOS units biased from vbn discharges env by about 51 pA (model bench fit
at tt).

Unless a figure names another run, it comes from ``signoff run signoff/duiband.toml`` at
commit 12173b5, with the drawn ota_core extracted by Magic in every OTA and the other
leaves as xschem netlists with junction areas and estimated wire loads. That view is
called extracted below. Commit 1065789 has the same circuit as 12173b5. Since then every
leaf has been drawn, and the tables of sections 4, 7 and 11 come from the CI run of
commit 217e6c2, where the channel simulates every leaf from its extraction.

2. Ports
--------

The top cell ``duiband`` (``spice/duiband.spice``) has the following ports.

====  =========  ================================  ===========================================================================================
port  direction  level                             note
====  =========  ================================  ===========================================================================================
vdd   supply     1.62 to 1.98 V
vss   supply     0 V
iref  input      10 nA PTAT, sourced into the pin  10 nA x T / 300.15 K
vcm   input      0.28 V                            signal ground, gates only
vin   input      vcm +- 0.1 V, +- 0.25 V overload  DC-coupled
bp    output     vcm +- 0.12 V                     bandpass, unbuffered, 50 fF load at most, +-222 mV (down to 0.058 V) at the 250 mV overload
lp    output     vcm +- 0.12 V                     lowpass, unbuffered, 50 fF load at most
env   output     idle level plus the envelope      idle -42.7 to +34.5 mV from vcm at 3 sigma (section 7), load 1 pF and under 4 pA
====  =========  ================================  ===========================================================================================

The bp swing at the 250 mV overload comes from a scratch copy of the burst testbench with
a 0.25 V tone amplitude, run at tt on the extracted view at commit 1065789 (section 9).
It leaves the +-0.12 V window of normal operation, and no row of the specification holds
it.

The idle level of env depends on the offsets of OTA_I and of the peak OTA, so a
classifier must store env at idle as its reference rather than compare env with vcm.
At power-up bp overshoots vcm while the loop starts and the peak hold keeps that crest,
so env starts higher than a full 1 kHz tone lifts it and falls back at the leak rate, for
longer than the release after a burst. env, and an idle level stored from it, are valid
only once env has settled.
No bench holds this power-up; the start-up row of section 4 times the tap currents
alone.

env also carries about 1.4 % of bp, which reaches it through the input capacitance of
the peak OTA, so env flattens while bp rises and steepens while bp falls. Between the
crests of the 1 kHz, 100 mV tone at fast_hot, env_1k's slope fits -6.54 mV/ms of leak plus
1.39 % of bp_1k's slope, with a residual of 0.14 mV/ms rms against 9.16 mV/ms
(doc/records/env_coupling.txt, ``make env-coupling``, bank_tone_1k on the extracted
leaves at commit 5ca8012). The ripple stays about one period's droop.

env is the bare hold node, so its load must be capacitive. Every testbench loads it with
1 pF. A further 1 pF lengthens the attack and the release by about 10 %, because the hold
is 8.8 pF at fast_hot, the least of the three corners. A DC leakage of the load moves the
release by the share that it adds to or takes from the leak, so 4 pA either way moves it
by at most 10 % at slow_cold, where the leak is least (45.7 pA). Both bounds are
calculated from the leak current and hold capacitance that the model bench fits
(section 5), not simulated with such a load.

3. Operating conditions
-----------------------

The channel is specified and verified under the following conditions.

========================  ====  ====  =====  =======  ===================================
parameter                 min   typ   max    unit     note
========================  ====  ====  =====  =======  ===================================
supply vdd                1.62  1.8   1.98   V
temperature               0     27    70     C
reference iref            9.10  10.0  11.43  nA       PTAT, 10 nA x T / 300.15 K
vcm                             0.28         V
input amplitude at vin          100   250    mV peak  250 mV is the overload of section 9
source resistance at vin        10           kOhm     every testbench
load on bp and lp                     50     fF
load on env                     1            pF       every testbench
========================  ====  ====  =====  =======  ===================================

The sign-off corners are the following. R and C name the corner of the kit's resistors
and of cap_mim_m3_1.

=========  =======  =======  ===============  =======
corner     process  vdd (V)  temperature (C)  R and C
=========  =======  =======  ===============  =======
tt         tt       1.8      27               typical
slow_cold  ss       1.62     0                high
fast_hot   ff       1.98     70               low
=========  =======  =======  ===============  =======

4. Characteristics
------------------

The table gives the rows of the specification at the three corners, from the sign-off run
in CI at commit 217e6c2 on the extracted view, with every leaf drawn and extracted. Other
figures of this datasheet name their own runs, most of them at commit 12173b5, where the
mirrors, the bias tree and the peak hold were simulated from their schematics; README
section 3 gives the change that drawing them made. The minimum and maximum are taken over tt,
slow_cold and fast_hot, and the offset rows give the 3-sigma ends of 50 fixed-seed
mismatch samples.

=============================  =================  ==============  =================  ======  ===========  ========
parameter                      min                typ (tt)        max                unit    limit        bench
=============================  =================  ==============  =================  ======  ===========  ========
centre frequency f0            823.2 (slow_cold)  972.2           1136.3 (fast_hot)  Hz      750 to 1250  ac
quality factor Q               2.048 (slow_cold)  2.063           2.076 (fast_hot)           1.6 to 2.4   ac
Gm deviation over +-150 mV     0.45 (fast_hot)    0.91            1.36 (slow_cold)   %       10 at most   gm
HD3, 1 kHz, 100 mV peak        -87.2 (tt)         -87.2           -71.9 (fast_hot)   dBc     -34 at most  hd3
supply current with iref       tt only            0.360           tt only            uA      1.0 at most  supply
output noise, 300 Hz to 3 kHz  tt only            247.2           tt only            uV rms  500 at most  noise
OTA offset, ota_div4, 3 sigma  -34.7 (slow_cold)  -33.7 to +36.1  +36.6 (slow_cold)  mV      +-50         offset
OTA offset, ota_div2, 3 sigma  -32.2 (slow_cold)  -31.2 to +29.2  +29.7 (fast_hot)   mV      +-50         offset
envelope rise, 1 kHz burst     72.6 (slow_cold)   94.6            94.6 (tt)          mV      50 at least  burst
rejection 250 Hz, last period  12.9 (slow_cold)   16.8            17.5 (fast_hot)    dB      10 at least  burst
rejection 4 kHz, last period   19.2 (fast_hot)    22.8            24.0 (slow_cold)   dB      10 at least  burst
ring-down after overload       2.99 (fast_hot)    3.57            3.79 (slow_cold)   ms      10 at most   ringdown
tap currents' start-up to 5 %  0.115 (fast_hot)   0.148           0.177 (slow_cold)  ms      2 at most    startup
=============================  =================  ==============  =================  ======  ===========  ========

HD3 under about -60 dBc is not resolved by the kit's pfet_01v8 model, so the HD3 figures
say only that the channel is far inside its limit. The diffusers rest at V_DS = 0, where
the model's g_ds has a kink. With the well on the source, g_ds changes by -1.18 %/mV in
\|V_DS| below zero and by +1.49 %/mV above it, where a smooth device gives equal
magnitudes, and with the well at vdd by -2.25 and +1.63 %/mV (one W 1 um, L 2.5 um
device at V_GS = -1 V, tt, ``make kink`` at commit 94d1da5, doc/records/pfet_kink.txt).
The kink gives Gm a cusp at zero (section 6.1), a term in v|v| whose third harmonic
alone reaches about -64 dBc in an OTA driven with 100 mV.

Both stretch rows are met. HD3 is at most -71.9 dBc against -40 dBc, and the supply
current is 0.360 uA against 0.6 uA. The specification sets supply current and noise at
tt alone. Over the crossings of section 7 the supply current follows the PTAT reference,
from 0.327 uA at 0 C to 0.412 uA at 70 C (supply bench, extracted, commit a29f02b).

The response at bp from the ac bench at the three corners is plotted below (extracted),
with the model of each corner dotted over it (model bench), both from ``make plots`` at
commit 517dff8, which has the same circuit as 12173b5.

.. image:: bandpass.png
   :width: 420px

4.1 Offset and noise on the schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The specification names the schematic for the offset and noise rows, while the sign-off
run simulates the extracted core. Both views are compared below at tt. The schematic
figures come from ``signoff sim signoff/duiband.toml offset --corner tt --schematic -j 2``
and ``signoff sim signoff/duiband.toml noise --corner tt --schematic -j 1`` at commit
1065789. The extracted figures with mismatch are those of the sign-off run, and the
offsets with no mismatch come from the offset bench with ``--samples 0`` on both views
at commit 1065789. The noise is the ngspice .noise analysis at bp, integrated from
300 Hz to 3 kHz.

=======================================  ==============  ==============  ======  ======
figure at tt                             schematic       extracted       unit    bench
=======================================  ==============  ==============  ======  ======
output noise at bp, 300 Hz to 3 kHz      247.1           246.8           uV rms  noise
offset, ota_div4, 3 sigma of 50 samples  -34.2 to +33.7  -35.3 to +33.1  mV      offset
offset, ota_div4, sigma                  11.3            11.4            mV      offset
offset, ota_div2, 3 sigma of 50 samples  -24.6 to +26.9  -27.7 to +30.1  mV      offset
offset, ota_div2, sigma                  8.6             9.6             mV      offset
offset with no mismatch, ota_div4        0.92            0.92            mV      offset
offset with no mismatch, ota_div2        1.31            1.31            mV      offset
=======================================  ==============  ==============  ======  ======

Both views meet the 50 mV and 500 uV limits. The largest noise contributors are the NMOS
mirror devices of OTA_I (41 uV rms each), followed by those of OTA_Q and OTA_IN (40 uV
rms), on both views. The divide-by-4 offset misses its 25 mV design target on both views,
because the mirror mismatch dominates it (doc/failures.rst, entry 5).

5. Envelope detector
--------------------

The envelope is the crest of env over its own idle level in the last period of the
tone. The burst bench drives the whole channel with 20 ms tones of 100 mV peak at 1 kHz,
250 Hz and 4 kHz, each from the operating point, and follows the 1 kHz tone with 40 ms
of release. The peak_step bench steps bp by 10 mV at idle. The leak current and the
capacitance of env are the fits of the model bench, and the last row is the model
bench's run of the peak detector alone on a 5 ms, 1 kHz tone of 100 mV at bp. All
figures are from the sign-off run at commit 12173b5, on the extracted view. At the start
of a tone bp rings at f0, so over the whole 4 kHz tone env's crest is higher and the
rejection lower than these rows give.

=================================  ============  ============  ============  ====  ===========
figure                             tt            slow_cold     fast_hot      unit  limit
=================================  ============  ============  ============  ====  ===========
rise at 1 kHz                      95.5          73.8          86.2          mV    50 at least
ripple, last two periods           4.93          3.75          5.93          mV    10 at most
attack to within 10 % of the rise  2.96          1.36          2.16          ms    5 at most
release to within 5 mV of idle     18.1          17.2          11.2          ms    30 at most
response at 250 Hz                 13.6          16.4          11.5          mV
rejection at 250 Hz                16.9          13.1          17.5          dB    10 at least
response at 4 kHz                  8.38          6.12          10.8          mV
rejection at 4 kHz                 21.1          21.6          18.0          dB    10 at least
step overshoot                     below 0.0001  below 0.0001  below 0.0001  %     10 at most
step settling to 2 %               0.389         0.456         0.335         ms    1 at most
leak current                       51.4          45.7          64.8          pA
capacitance of env, load excluded  9.91          11.10         8.77          pF
rise, peak detector alone          94.9          94.3          95.1          mV
=================================  ============  ============  ============  ====  ===========

The rise is lowest at slow_cold because f0 is 825 Hz there, and the 1 kHz tone sits
off the peak of the bandpass. The detector alone rises by 94 to 95 mV at every corner.
In the release the leak discharges env at a nearly constant current, so the release
grows nearly in proportion to the rise (section 9). The 1 pF testbench load on env adds
to the capacitance in the table.

A 1 kHz burst at tt, bp and env, is plotted below (burst bench, extracted, ``make plots``
at commit 517dff8, which has the same circuit as 12173b5).

.. image:: burst.png
   :width: 420px

5.1 Release against amplitude and envelope against frequency
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model records (``make model-records`` at commit 797e3ed, which has the same circuit
as 12173b5 and the model law of section 8) run the model channel with the parameters that the model bench fitted in the
same run. Each record first compares the model with transistor runs at tt (extracted).
The model agrees within 6.5 % in rise, release, rejection and the bp swing at 250 mV,
but it gives 4.26 mV of ripple and 2.28 ms of attack at 1 kHz and 100 mV, 13.6 % and
23.2 % under the transistors (doc/failures.rst, entry 17). The datasheet therefore takes
ripple and attack from the transistors alone, in section 5 and section 9.

The release grows with the amplitude, because the leak is a nearly constant current. The
table gives a 1 kHz tone at tt on the model (doc/records/envelope_amplitude.txt), with
the transistor figure at 100 and 250 mV beside it.

==============  =========  ============  ======================  ====================
amplitude (mV)  rise (mV)  release (ms)  release, transistors    attack (ms)
==============  =========  ============  ======================  ====================
25              22.87      3.14                                  not decided (ripple
                                                                 wider than the band)
50              46.77      8.18                                  3.24
75              70.87      13.26                                 3.23
100             94.94      18.32         18.11 (burst bench)     2.96 (transistors)
150             141.65     28.14                                 2.27
200             182.14     36.63                                 2.26
250             212.15     42.92         43.09 (burst_tone.sp)   2.25 (transistors)
==============  =========  ============  ======================  ====================

The release passes the 30 ms of the envelope_release row, which holds the 100 mV tone,
between 150 and 200 mV. At 25 mV the ripple (3.97 mV) is wider than the 10 % band of a
22.9 mV rise, so env leaves the band every period and no attack can be given.

The envelope against tone frequency, 31 points from 100 Hz to 10 kHz at 100 mV, is
plotted below for the three corners on the model, with the transistor points of the
burst bench at tt (doc/records/envelope_frequency.txt). The band where the rise stays
within 10 dB of the rise at 1 kHz is given in the table. The plot was drawn from the
records of commit 0fc072f, before the leg factors of section 8, which moved no point of
the table by more than 0.13 mV.

=========  ==================  ================  =================  ==================
corner     greatest rise (mV)  at (Hz)           rise at 1 kHz      -10 dB band (Hz)
=========  ==================  ================  =================  ==================
tt         94.94               1000              94.94              475 to 1852
slow_cold  94.16               858               73.81              334 to 1827
fast_hot   94.20               1166              85.30              515 to 2311
=========  ==================  ================  =================  ==================

.. image:: envelope_frequency.png
   :width: 420px

6. OTA
------

Three OTAs share the core and differ in their output mirror: ota_div1 (peak detector),
ota_div2 (OTA_FB and OTA_I) and ota_div4 (OTA_IN and OTA_Q). The table gives them at tt.
The model bench's figures come from its own block runs of the three OTAs with the output
held at vcm, and the ota_char bench measures ota_div2 and ota_div4 alone. Where both give
a figure, the ota_char value is shown. The offset of ota_div1 is not measured alone and
enters the idle spread of env (section 7). All figures are from the sign-off run at
commit 12173b5 on the extracted view, except the offsets with no mismatch (offset bench,
``--samples 0``, commit 1065789).

=============================  ========  ==============  ==============  ====  ===============
figure at tt                   ota_div1  ota_div2        ota_div4        unit  bench
=============================  ========  ==============  ==============  ====  ===============
Gm at zero, DC law             109.9     54.97           27.48           nS    model
Gm at 1 kHz                    109.9     54.96           27.47           nS    model, ota_char
output current plateau         39.9      19.95           9.97            nA    model
g_out at vcm                   0.188     0.141           0.0485          nS    model, ota_char
Gm / g_out                     55.3      51.8            55.1            dB    model, ota_char
phase at 1 kHz                 -0.330    -0.416          -0.415          deg   model, ota_char
excess-phase pole              174       140             140             kHz   model
capacitance of each input      155       155             155             fF    model
output capacitance             24.3      15.1            10.8            fF    model
offset, 3 sigma of 50 samples  not run   -27.7 to +30.1  -35.3 to +33.1  mV    offset
offset with no mismatch        not run   1.31            0.92            mV    offset
=============================  ========  ==============  ==============  ====  ===============

The model bench's block run gives a phase of -0.409 deg for ota_div2 and -0.408 deg for
ota_div4, within 0.01 deg of ota_char. Over the three corners the OTAs move as follows
(sign-off run at commit 12173b5, extracted).

==========================  ======  =========  ========  ====  ========
figure                      tt      slow_cold  fast_hot  unit  bench
==========================  ======  =========  ========  ====  ========
Gm at 1 kHz, ota_div1       109.9   104.4      113.8     nS    model
Gm at 1 kHz, ota_div2       54.96   52.16      56.91     nS    ota_char
Gm at 1 kHz, ota_div4       27.47   26.09      28.44     nS    ota_char
g_out, ota_div1             0.188   0.178      0.204     nS    model
g_out, ota_div2             0.141   0.133      0.151     nS    ota_char
g_out, ota_div4             0.0485  0.0463     0.0518    nS    ota_char
Gm / g_out, ota_div2        51.8    51.9       51.5      dB    ota_char
Gm / g_out, ota_div4        55.1    55.0       54.8      dB    ota_char
phase at 1 kHz, ota_div1    -0.330  -0.346     -0.315    deg   model
phase at 1 kHz, ota_div2    -0.416  -0.431     -0.390    deg   ota_char
phase at 1 kHz, ota_div4    -0.415  -0.435     -0.388    deg   ota_char
Gm deviation over +-150 mV  0.91    1.36       0.45      %     gm
==========================  ======  =========  ========  ====  ========

6.1 Linear range
~~~~~~~~~~~~~~~~

The linear range is taken from the model bench's law sweep at each corner (the first
60 ms of ``blocks/ota_sweeps.txt``, sign-off run at commit 12173b5, extracted), which
ramps the differential input over +-0.6 V in 2 mV steps with every output held at vcm.
Gm is the slope dI/dvd, as in the gm bench, and the range ends where Gm first leaves the
band around its value at zero. The table gives ota_div2. ota_div1 and ota_div4 agree
within 1 mV, because the three OTAs share the core.

=========  ====================  ===============  ===============
corner     Gm at zero, ota_div2  Gm within 5 %    Gm within 10 %
=========  ====================  ===============  ===============
tt         54.96 nS              -208 to +207 mV  -242 to +241 mV
slow_cold  52.16 nS              -202 to +198 mV  -235 to +229 mV
fast_hot   56.91 nS              -229 to +227 mV  -264 to +264 mV
=========  ====================  ===============  ===============

Inside +-150 mV Gm first rises by up to 0.45 % and then falls, as the gm bench's sweep
shows below (ota_div2, the three corners, extracted, ``make plots`` at commit 517dff8,
which has the same circuit as 12173b5). Beyond the 10 % ends Gm falls quickly, and the output current
approaches its plateau.

At zero the curve has a cusp rather than a flat top. Gm rises by 0.0073 %/mV in \|v_d|
for negative and by 0.0060 %/mV for positive v_d, a slope that a smooth device would not
give at zero (ota_div2 as in the gm bench, 0.1 mV steps over +-20 mV, schematic, tt,
``make kink`` at commit 94d1da5). It comes from the kink of the kit's pfet_01v8 g_ds at
V_DS = 0 (section 4), where the diffusers rest, and is a property of the device model.
It stays under 0.15 % over +-20 mV and does not reach the flatness row.

.. image:: gm.png
   :width: 420px

7. Mismatch and crossings
-------------------------

Every mismatch run uses fixed seeds. The table gives mean +- 3 sigma for the ac and
offset benches and the worst sample for the headroom bench, from the sign-off run in CI
at commit 217e6c2, with every leaf drawn and extracted. The headroom bench runs a full 1 kHz tone at
slow_cold alone, where the legs and the output window have the least headroom.

=========================  =======  ===============  ==============  ================  ====  =============
figure                     samples  tt               slow_cold       fast_hot          unit  limit
=========================  =======  ===============  ==============  ================  ====  =============
f0                         30       919.7 to 1027.8  775.6 to 873.2  1081.0 to 1195.6  Hz    750 to 1250
Q                          30       1.828 to 2.318   1.799 to 2.315  1.859 to 2.313          1.6 to 2.4
idle env against vcm       30       -41.9 to +33.7   -42.7 to +34.5  -42.2 to +33.8    mV    +-50
offset, ota_div4           50       -33.7 to +36.1   -34.7 to +36.6  -33.7 to +36.6    mV    +-50
offset, ota_div2           50       -31.2 to +29.2   -32.2 to +29.4  -31.2 to +29.7    mV    +-50
least leg V_SD, full tone  10       not run          165.8           not run           mV    100 at least
lowest bp, full tone       10       not run          0.182           not run           V     0.12 at least
lowest lp, full tone       10       not run          0.193           not run           V     0.12 at least
=========================  =======  ===============  ==============  ================  ====  =============

The idle env spread follows the offsets of OTA_I and of the peak OTA, and it is the
figure that a classifier must allow for (section 2).

``make crossings`` runs the shortest benches once at ten crossings of process, supply,
temperature and R and C that the sign-off corners do not cover: ss_1v62_70c,
ff_1v98_0c, ff_1v62_70c, ss_1v98_0c, sf_1v98_70c, fs_1v98_70c, sf_1v62_0c,
fs_1v62_0c, ss_1v62_0c_low_rc and ff_1v98_70c_high_rc. Its records are
doc/records/crossings.txt (extracted, commit a29f02b) and
doc/records/crossings_schematic.txt (schematic, commit a3f23ea), both with the circuit
of 12173b5. The table gives the worst figure over the ten crossings. No row is missed.

===============================  ==================  ==================  ====  =============
figure                           extracted, a29f02b  schematic, a3f23ea  unit  limit
===============================  ==================  ==================  ====  =============
f0                               826.3 to 1145.3     827.0 to 1146.5     Hz    750 to 1250
f0, 3 sigma of 30 samples        769.9 to 1219.6     779.0 to 1206.7     Hz    750 to 1250
Q                                2.030 to 2.072      2.032 to 2.074            1.6 to 2.4
Q, 3 sigma of 30 samples         1.834 to 2.303      1.801 to 2.296            1.6 to 2.4
idle env, 3 sigma of 30 samples  -38.3 to +38.0      -37.2 to +36.3      mV    +-50
Gm deviation over +-150 mV       1.62                1.63                %     10 at most
phase at 1 kHz, ota_div2         -0.448              -0.476              deg   -1 at least
phase at 1 kHz, ota_div4         -0.446              -0.475              deg   -1 at least
least leg V_SD, 10 samples       110.1               119.1               mV    100 at least
lowest bp, 10 samples            0.162               0.158               V     0.12 at least
lowest lp, 10 samples            0.161               0.154               V     0.12 at least
bias start-up                    0.177               0.177               ms    2 at most
supply current                   0.327 to 0.412      0.327 to 0.412      uA    1.0 at most
===============================  ==================  ==================  ====  =============

The ends of f0 fall at ss_1v98_0c and ff_1v98_0c, and the least leg V_SD at sf_1v62_0c,
which leaves 10 mV of margin to its row. The 3-sigma ends of Q fall at sf_1v62_0c and
ff_1v98_0c.

8. Channel model
----------------

The Verilog-A model (``model/``, compiled by OpenVAF) is wired as the transistor channel
in ``model/duiband_model.spice``. Its laws are the following.

.. list-table::
   :header-rows: 1
   :widths: 14 56 30

   * - block
     - law
     - parameters
   * - OTA
     - i = k imax tanh(p(vx) / imax), where vx is the input difference through one pole at
       fp and p(v) = gm0 (v + (c^2 - 2b) v^3 / 3 + b^2 v^5 / 5), whose slope
       gm0 ((1 - b v^2)^2 + (c v)^2) cannot change sign. k is the product of one leg
       factor for each gate, 1 - depth (1 + tanh((v_gate - knee) / width)) / 2, taken
       relative to its value at vcm. The source half is (k imax + i) / 2 and the sink half
       (k imax - i) / 2, each cut off as out nears vdd or vss, and g_out acts about v0.
     - gm0, b, c, imax, depth, knee and width of each gate, fp, gout, v0, vlo, vhi, cin,
       cout
   * - rectifier
     - i = i0 (exp((v_a - m v_c) / (n U_T)) - exp((1 - m) v_a / (n U_T))), gate and drain
       a, source c, body at vss
     - i0, n, m
   * - leak
     - i = il tanh(v / vl) + gl v
     - il, vl, gl
   * - capacitors
     - every MIM size simulated at the corner and counted by its instances, and the
       admittance of rect and env in peak_hold
     - c1, c2, crect, chold

The model bench (``python3 -m duiband.model_bench``) fits every parameter at each corner
from block runs of the same netlist, then runs the ac testbench on the transistors and on
the model, and the peak detector alone on both. Each OTA is swept twice over +-0.6 V,
once with inp driven and inn at vcm and once the other way round. gm0 is the slope at
zero and imax the plateau on the side where the driven gate goes down. b and c are fitted
in the atanh domain on those halves. The halves where the driven gate goes up give each
gate's leg factor, which is left at 1 when its gate loses under 1 % of the plateau.
Driven 0.6 V above vcm, a gate lifts its pair source toward vdd and squeezes its leg out
of saturation, so the compression follows the level of each gate and not the sign of
v_d. The fitted parameters of the OTAs follow (``signoff sim signoff/duiband.toml model
--corner C`` at commit 9ab93b1, extracted, ``command.log``).

=======================  ======  ======  =========  ========
parameter                unit    tt      slow_cold  fast_hot
=======================  ======  ======  =========  ========
ota_div1 gm0             nS      109.92  104.38     113.78
ota_div1 b               1/V^2   5.062   6.471      4.141
ota_div1 c               1/V     4.295   4.647      3.896
ota_div1 imax            nA      39.91   36.31      45.46
ota_div1 squeeze, 0.6 V  %       0.12    5.22       0.08
ota_div1 leg depth       %       none    5.19       none
ota_div1 leg knee        V       none    0.641      none
ota_div1 leg width       mV      none    86.9       none
ota_div1 fp              kHz     173.9   165.4      181.6
ota_div1 gout            nS      0.1879  0.1777     0.2038
ota_div1 v0              V       0.783   0.641      0.893
ota_div1 vlo             mV      29.1    26.9       32.7
ota_div1 vhi             mV      24.0    22.7       26.2
ota_div1 cin             fF      155.3   160.5      150.5
ota_div1 cout            fF      24.3    25.0       24.1
ota_div1 law fit, rms    %       0.30    0.26       0.28
ota_div1 rail fit, peak  %       2.49    2.33       2.84
ota_div2 gm0             nS      54.97   52.17      56.92
ota_div2 b               1/V^2   5.011   6.322      3.836
ota_div2 c               1/V     4.287   4.625      3.836
ota_div2 imax            nA      19.96   18.16      22.75
ota_div2 squeeze, 0.6 V  %       0.12    5.22       0.08
ota_div2 leg depth       %       none    5.19       none
ota_div2 fp              kHz     140.1   133.0      147.0
ota_div2 gout            nS      0.1409  0.1331     0.1506
ota_div2 v0              V       0.792   0.649      0.908
ota_div2 vlo             mV      28.0    25.9       31.5
ota_div2 vhi             mV      23.7    22.4       25.8
ota_div2 cin             fF      155.3   160.5      150.5
ota_div2 cout            fF      15.1    15.7       14.6
ota_div2 law fit, rms    %       0.40    0.31       0.41
ota_div2 rail fit, peak  %       2.29    1.94       2.85
ota_div4 gm0             nS      27.48   26.09      28.44
ota_div4 b               1/V^2   5.059   6.473      4.140
ota_div4 c               1/V     4.295   4.648      3.895
ota_div4 imax            nA      9.98    9.08       11.37
ota_div4 squeeze, 0.6 V  %       0.12    5.22       0.08
ota_div4 leg depth       %       none    5.19       none
ota_div4 fp              kHz     140.3   133.0      147.5
ota_div4 gout            nS      0.0485  0.0463     0.0518
ota_div4 v0              V       0.804   0.656      0.925
ota_div4 vlo             mV      27.7    25.6       31.1
ota_div4 vhi             mV      23.9    22.6       26.1
ota_div4 cin             fF      155.3   160.5      150.5
ota_div4 cout            fF      10.8    11.2       10.4
ota_div4 law fit, rms    %       0.31    0.26       0.30
ota_div4 rail fit, peak  %       2.23    2.07       2.78
=======================  ======  ======  =========  ========

The squeeze is the same at inp and inn within 0.02 %, and ota_div2 and ota_div4 take
the knee and width of ota_div1 within 1 mV. The squeeze reaches 11.4 % at sf, 1.62 V and
0 C, where the former law, with one plateau for each sign of v_d, could not be fitted
(section 8.1).

The rectifier, the leak and the node capacitors were fitted as follows in the same runs.

==========================  ====  ======  =========  ========
parameter                   unit  tt      slow_cold  fast_hot
==========================  ====  ======  =========  ========
rectifier i0                fA    1.848   0.002597   232
rectifier n                       1.303   1.194      1.308
rectifier m                       1.159   1.165      1.153
rectifier fit, rms of ln i        0.048   0.031      0.043
leak il                     pA    51.42   45.73      64.79
leak vl                     mV    41.1    37.7       46.4
leak gl                     pS    3.01    2.85       5.34
leak fit, rms               %     0.85    0.83       0.88
c1                          pF    8.534   9.589      7.537
c2                          pF    8.936   10.043     7.890
crect                       fF    4.06    4.11       4.02
chold                       pF    9.908   11.104     8.773
MIM unit, 24.54 um          fF    1219.2  1369.9     1076.8
MIM unit, 14.02 um          fF    401.6   453.8      352.6
==========================  ====  ======  =========  ========

The model agrees with the transistors as follows, in the same runs. c_bp_pf and c_lp_pf are the model's
total capacitance on bp and lp, and c_from_f0_pf is Gm / (2 pi f0) of ota_div2 with the
transistor run's f0.

=====================  ====  =====  =========  ========  ===========
figure                 unit  tt     slow_cold  fast_hot  limit
=====================  ====  =====  =========  ========  ===========
f0, transistors        Hz    974.2  824.7      1138.9
f0, model              Hz    966.5  818.8      1129.6    750 to 1250
f0_err_pct             %     0.79   0.71       0.81      5 at most
Q, transistors               2.050  2.036      2.061
Q, model                     2.015  2.006      2.018     1.6 to 2.4
q_err_pct              %     1.73   1.43       2.06      5 at most
env rise, transistors  mV    94.86  94.32      95.10
env rise, model        mV    95.02  94.51      95.21
env_err_pct            %     0.17   0.20       0.12      10 at most
c_bp_pf                pF    9.037  10.109     8.024
c_lp_pf                pF    9.106  10.219     8.055
c_mean_pf              pF    9.072  10.164     8.040
c_from_f0_pf           pF    8.980  10.069     7.954
=====================  ====  =====  =========  ========  ===========

The model's f0 is 0.7 to 0.8 % low, close to the 0.9 to 1.1 % by which its mean node
capacitance exceeds c_from_f0_pf. Its Q is 1.4 to 2.1 % low. The model's own f0 and Q
are also held to the limits of the transistor channel, so a slip that moves both views
together is caught (section 11).

8.1 Model over the crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make crossings`` runs the model bench at the ten crossings of section 7 and keeps the
result in doc/records/model_crossings.txt (commit 7fd2d12, extracted). Every model row
is met at every crossing. f0 agrees within 0.64 to 0.89 %, Q within 1.40 to 2.28 % and
the envelope rise of the peak detector within 0.11 to 0.19 %. The squeeze of a gate
driven 0.6 V above vcm is largest at sf, 1.62 V and 0 C (11.4 %), where the former law
failed to fit (doc/failures.rst, entry 18).

The same record compares a 250 mV, 1 kHz tone at sf, 1.62 V and 0 C, transistors against
the model. The rise, attack and release agree within 1.8 % and the extremes of bp within
1.9 % of the swing. The model's ripple is 3.54 mV against 6.44 mV, 44.9 % short, so the
ripple is taken from the transistors alone (section 5.1).

9. Overload
-----------

At the 250 mV overload the channel works beyond the linear range of its OTAs (section
6.1). The table compares the 1 kHz tone of the burst bench at 100 mV with the same tone at
250 mV, both at tt on the extracted view. The 100 mV column is the sign-off run at commit
12173b5, with the bp extremes read from its ``burst_1k.txt``. The 250 mV column is a
scratch copy of ``benches/burst.sp`` with a 0.25 V amplitude and 80 ms of release. It was
run by ngspice at commit 1065789 with the corner header and the cells netlist (extracted
ota_core) of the sign-off run's tt folders, and measured with the functions of
``duiband.settle``. The run takes 23 s on one thread.

=================================  ===============  ================  ====
figure                             100 mV tone      250 mV tone       unit
=================================  ===============  ================  ====
idle level of bp                   0.279            0.279             V
lowest bp                          0.178            0.058             V
highest bp                         0.379            0.503             V
bp against vcm                     -101.8 to +99.2  -222.4 to +223.4  mV
rise of env                        95.5             216.3             mV
crest of env                       0.374            0.495             V
attack to within 10 % of the rise  2.96             2.25              ms
ripple, last two periods           4.93             8.03              mV
release to within 5 mV of idle     18.1             43.1              ms
=================================  ===============  ================  ====

bp swings +-222 mV about vcm and comes down to 0.058 V, below the 0.12 V at which the
output sinks leave saturation, and it grows by 2.2 times for 2.5 times the input. env
takes 43.1 ms to return within 5 mV of its idle level, against the 30 ms that the
envelope_release row holds at 100 mV. Neither figure is a row of the specification. A
classifier must allow for both.

After the overload tone the loop rings down within 1 mV of the idle level of bp in 2.98
to 3.78 ms over the three corners (ringdown bench, sign-off run at commit 12173b5,
extracted), against the 10 ms limit.

10. Layout
----------

Every drawn cell is a short Magic script on the kit's device generators, with every unit
of the schematic as its own device, and writes its GDS and LEF into build/layout. The
table lists the drawn cells with their area (CELL.area_um2 of lvs), their size from the
LEF and the devices that lvs matches, with the devices drawn, dummies included, in
brackets (CI run of commit 217e6c2). Area is reported and gates nothing. Every
leaf of the channel and of the bank is drawn, and both simulate every leaf from its
extraction. The tops of the channel and the bank are not drawn yet.

=============  =====================  ==========  ==============  ==========
cell           script                 area um2    size um         devices
=============  =====================  ==========  ==============  ==========
ota_core       layout/ota_core.tcl    4135.2      111.3 x 37.0    32 (36)
mirror_div1    layout/mirror.tcl      3189.3      107.9 x 29.3    80 (104)
mirror_div2    layout/mirror.tcl      1727.6      69.1 x 24.7     72 (92)
mirror_div4    layout/mirror.tcl      1182.9      40.0 x 29.3     62 (86)
mirror_div8    layout/mirror.tcl      1612.8      54.6 x 29.3     102 (126)
peak_hold      layout/peak_hold.tcl   6354.6      85.0 x 74.7     35 (35)
peak_hold_500  layout/peak_hold.tcl   6354.6      85.0 x 74.7     41 (41)
peak_hold_2k   layout/peak_hold.tcl   6354.6      85.0 x 74.7     23 (23)
bias_tree      layout/bias.tcl        2493.2      56.1 x 44.0     54 (90)
bias_bank      layout/bias.tcl        5063.7      56.1 x 89.6     144 (220)
=============  =====================  ==========  ==============  ==========

In ota_core the legs and the local diode stand in one common-centroid row, and the two
pair-and-diffuser groups sit below in two n-wells tied to s1 and s2. The extracted wiring
is 565.4 fF (pex of the same CI run).

.. image:: ota_core_layout.png
   :width: 480px

In each mirror the legs of a path stand in one row, the output legs at the centroid of
the diode legs and a dummy leg at each end, the d1 and d2 rows mirrored about the PMOS
turn-around, whose diode and output units alternate in their own well. The extracted
wiring (pex of the same CI run) is 195.4, 142.2, 94.7 and 127.4 fF for divide by 1, 2, 4
and 8, of which 13.1, 17.1, 16.5 and 29.8 fF lie on d1, most of it the units' own gate
poly. The drawing adds
0.04 to 0.09 deg of lag to each mirror at the highest centre frequency that uses it
(mirror_phase bench, README section 4.1). The picture shows divide by 1, 2, 4 and 8 from
left to right.

.. image:: mirror_layout.png
   :width: 600px

In each peak hold the four hold units stand as one 2 x 2 block on a vss sheet, the leak
stack as one column beside it on a single poly gate line (vbn), and the rectifier at the
top corner, clear of the env bar. The extraction puts 451.6 fF of wiring on env, most of
it inside the kit's MIM array (doc/failures.rst, entry 23), and 0.056 fF between rect and
env (``signoff extract``). Each hold's droop in one period of its centre frequency, rect
at vss and vbn from a drawn tree, is 3.09 to 7.38 mV over tt, slow_cold and fast_hot and
3.01 to 7.64 mV at 3 sigma over mismatch at slow_cold and fast_hot, against at least
2.12 to 2.34 mV and at most 10 mV (hold_droop bench, extracted, CI run of commit
217e6c2; README section 4.2). The
picture shows peak_hold, _500 and _2k from left to right.

.. image:: peak_hold_layout.png
   :width: 600px

In each bias tree the eight diode units stand at the centre of four active columns, each
tap's eight units as two quads mirrored about them, the cascodes in a row of their own
above, and dummy units around the array. vbn carries 68.8 fF (bias_tree) and 189.6 fF
(bias_bank) of wiring (``signoff extract``). Every tap starts within 5 % of its final
current 0.055 to 0.097 ms (bias_tree) and 0.230 to 0.344 ms (bias_bank) after a 100 us
ramp over tt, slow_cold and fast_hot, against 2 ms (tree_startup bench, extracted, CI run
of commit 217e6c2; README section 4.3). The picture shows bias_tree and bias_bank.

.. image:: bias_layout.png
   :width: 480px

11. Verification
----------------

Only a ``signoff run`` that ends in SIGNOFF PASS is signed off. CI ran on a fresh clone
of commit 217e6c2 with an empty HOME, and every configuration was signed off, with the
times below. Later CI runs of commits 7825c5e and 5ff3559 gave the same figures, but for
solver-level differences of bias_coupling (README, section 8).

.. list-table::
   :header-rows: 1
   :widths: 22 16 62

   * - configuration
     - verdict
     - checks
   * - signoff/duiband.toml
     - SIGNOFF PASS
     - The lock, rebuilt, spec (33 of 33 items) and faults checks pass in 170 s.
   * - signoff/bank.toml
     - SIGNOFF PASS
     - The lock, spec (44 of 44 items) and faults checks pass in 754 s.
   * - signoff/ota_core.toml
     - SIGNOFF PASS
     - The lock, drc, lvs, pex, lef, spec (gm_flatness 0.45 to 1.36 %) and faults
       checks pass in 18 s.
   * - signoff/mirrors.toml
     - SIGNOFF PASS
     - The lock, drc, lvs, pex, lef, spec (the four mirror_phase rows) and faults checks
       pass in 8 s.
   * - signoff/bias_hold.toml
     - SIGNOFF PASS
     - The lock, drc, lvs, pex, lef, spec (the two tree_startup rows and the eight
       hold_droop rows) and faults checks pass in 27 s.

The run at commit 12173b5, which many figures of this datasheet quote, met every row as
well but ended in SIGNOFF FAIL, because its pending list still held the model's
agreement row after the row was met, and sign-off refuses a pending row under which
nothing fails.

Each planted fault is a patch in ``tests/cases/faults`` that sign-off applies to a copy of
the project, rebuilds and checks again. Each was caught in the CI run of commit 217e6c2,
with the figures below; the first three were caught in the run at commit 12173b5 too.

.. list-table::
   :header-rows: 1
   :widths: 18 14 34 16 18

   * - fault
     - configuration
     - slip
     - caught by
     - figure
   * - diffuser_single_unit
     - duiband.toml
     - Each diffuser is cut from five units to one, in the layout script, the generator
       and the schematic alike, so lvs still matches.
     - gm_flatness (10 % at most)
     - 23.2 to 29.7 % over the three corners
   * - mirror_leg_order
     - duiband.toml
     - The mirror generator and the mirror script swap series depth and top count on the
       output legs, which changes ota_div1 and ota_div4 in the drawing and the schematic
       alike, so lvs still matches.
     - model_quality_factor (1.6 to 2.4)
     - model Q 2.929 to 2.949 over the three corners
   * - diffuser_well_on_s2
     - ota_core.toml
     - The well of the group 1 diffuser is tied to s2 instead of s1.
     - lvs
     - s1 and s2 unmatched
   * - mirror_gate_other_path
     - mirrors.toml
     - The leg rows take their paths in the wrong order, so the legs that drive out have
       their gates on d2.
     - lvs
     - every mirror wired differently
   * - tap_source_open
     - bias_hold.toml
     - The bias script leaves out the source strap of one unit of the third tap, so that
       unit's source is open in bias_tree and bias_bank.
     - lvs
     - both trees: one device and one net more in the layout than in the schematic

In mirror_leg_order the model still follows the transistors (f0 within 0.52 to 0.57 %, Q
within 2.7 to 3.6 %, run at commit 12173b5 with the mirrors' schematics; f0 within 0.56 %
and Q within 3.3 % at tt with the patched mirrors drawn, model bench on a patched copy of
commit bea8365), so the agreement rows alone could not catch it. The model's Q
leaves its limits together with the Q of the transistors, which rises to 2.999 to 3.043.
