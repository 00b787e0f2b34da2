.. ------------------------------------------------------------------------------
.. failures.rst
.. Design failures met on duiband, with cause and fix
.. ------------------------------------------------------------------------------

Design failures
===============

Each entry names the simulation that showed the failure. Figures are from
schematic netlists unless stated otherwise.

1. Series diffusers gave 12 to 13 % Gm deviation
------------------------------------------------

The first OTA core placed the two diffusers in series between s1 and s2, with a
middle node, and sized the pair as four 0.5/18 um units in series. Over +-150 mV
the Gm deviation was 13.1 % at tt, 12.8 % at ss and 11.9 % at ff (DC sweep of the
core with d1 and d2 held at 0.35 V), and the deviation hardly moved with the
diffuser ratio. With the longer pair the legs also left saturation at slow_cold
(18 mV of V_SD with the inputs at 0.44 V).

Cause: the symmetric diffuser of the linearized OTA (Krummenacher) is two devices
in parallel, each joining s1 and s2, with gates on inp and inn. In series, each
device sees only half of the source difference and the middle node floats with
the common mode, so the pair is not degenerated as intended.

Fix: each diffuser is a stack of pair units from s1 to s2, in the well of the
pair device that shares its gate. With one 0.5/18 um unit per pair side and five
in each diffuser (ratio 0.2), the deviation is 1.98 % at tt (`make ratio-sweep`).
A scratch DC sweep of the pair and diffusers with ideal 20 nA legs gave 1.09 V of
V_SG at ss, 1.62 V and 0 C, and the headroom bench leaves the legs 187 mV of V_SD at
slow_cold.

2. Capacitors sized for 150 nS put f0 at 753 Hz
-----------------------------------------------

With C1 and C2 at the planned 11.4 pF of MIM, the ac bench gave f0 = 753 Hz at tt.

Cause: the core's Gm is 107 nS at 20 nA (`make ratio-sweep`), not the 150 nS estimated
for the plan, so the divide-by-2 OTA gives 55.9 nS (ota_char bench, tt).

Fix: C1 and C2 are seven 24.5 um MIM units (8.5 pF), and C2 keeps its 0.4 pF trim unit.
The ac bench gave 994 Hz at tt. The smaller capacitors raise the noise to 224 uV rms
(noise bench, tt), still under the 500 uV limit. The units are now 24.54 um, which
centres f0 between the limits (design review, R16).

3. Division by series depth gave 3.7 instead of 4
-------------------------------------------------

A first mirror_div4 divided by placing more units in series at the output than at the
input. In a scratch bench with ideal test currents on d1 and d2 at tt, the ratio was
3.67 to 3.71.

Cause: a stack of N units in series is not exactly N times longer in moderate and weak
inversion, because the inner devices run at lower V_DS and with body effect.

Fix: every input and output leg is the same series-parallel stack, and the division is
set by the count of legs (4 to 1 for divide by 4, 4 to 2 for divide by 2). The ratio is
then within 1.1 % of nominal at tt, ss and ff in the same scratch bench.

4. A 25-unit leak stack gave 60 pA
----------------------------------

The leak sink was first 25 bias units in series, for 1/200 of the 10 nA diode current.
A scratch bench of the stack with the bias diode gave 60 pA at tt.

Cause: the same series effect as in entry 3. The stack is not 25 times weaker than one
unit.

Fix: 30 units in series give 50.2 pA at tt, 44.7 pA at ss and 0 C and 57.1 pA at ff and
70 C in the same bench. The envelope_release row checks the result at every corner.

5. Divide-by-4 offset above its 25 mV target
--------------------------------------------

The offset bench gives -35.3 to +33.1 mV at 3 sigma for the divide-by-4 OTA (50 samples
at tt, extracted core, signoff run at commit a3f23ea), and -36.0 mV at worst over the
three corners (slow_cold), against the 25 mV design target. The 50 mV limit of the specification is met.

Cause: the output mirror alone gave 24.5 mV at 3 sigma (a scratch mismatch run of
mirror_div4 over 24 seeds at tt, before the mirrors were cascoded). Its PMOS turn-around
carries only I_B/4, and more area would pull its pole under the 100 kHz floor that keeps
Q in range.

Fix: none. The idle spread of env that follows from it is stated and held by the
envelope_idle_spread row.

6. Centre frequency spread above its 15 % target
------------------------------------------------

The ac bench gives 824.7 Hz at slow_cold and 1138.9 Hz at fast_hot, -15.3 % and +16.9 %
from the 974.2 Hz at tt (extracted core, signoff run at commit a3f23ea), against a design
target of 15 %. Before the supply term of Gm was removed (entry 7) it was -19 % and +22 %
(ac bench, schematic). The 25 % limit
is met.

Cause: the kit's corner parameters of cap_mim_m3_1 move C1 and C2 by -11.1 % and
+11.6 %, which alone moves f0 by +12.5 % and -10 %. Gm of the divide-by-2 OTA adds the
rest: 52.2, 55.0 and 56.9 nS at slow_cold, tt and fast_hot (gm bench, signoff run at
commit 12173b5, extracted).

Fix: none within the OTA. The spread left for mismatch is held by the
centre_frequency_mismatch row at all three corners and in the crossings record.

7. Gm rose 4.6 % from 1.62 V to 1.98 V
--------------------------------------

At fast_hot the divide-by-2 OTA gave 57.50 nS at 1.62 V and 60.14 nS at 1.98 V (gm bench
with `--at vdd=1.62,1.98`, schematic), and f0 rose by 4.5 % at ff and 70 C over the same
range (ac bench, schematic). The f0 mismatch row then missed its limit at fast_hot (ac
bench, 3 sigma high end 1264.2 Hz of 20 samples, schematic), where it had not been run.

Cause: three devices set a current while their V_DS follows vdd. The same gm bench, with
one block at a time put back to its earlier form, gave the following supply terms at
fast_hot.

.. list-table::
   :header-rows: 1

   * - device put back
     - drain sits at
     - Gm from 1.62 V to 1.98 V
   * - plain core legs and local diode
     - s1 and s2, set by the inputs
     - +2.19 %
   * - plain bias_tree taps
     - itap, vdd less the V_SG of the core's local diode
     - +2.04 %
   * - plain mirror_div2 turn-around and tops
     - pd, near vdd less V_SG, against out near vcm
     - +0.67 %
   * - all three
     -
     - +4.59 %

Fix: every leg and local-diode unit of the core is a self-cascode (an 8/4 top over the
8/16 unit), every bias tap has an NMOS cascode whose gate comes from a cascode diode
stacked on the reference diode, and the mirrors have a self-cascoded PMOS turn-around and
2/2 NMOS tops. The gm bench now gives 56.81 and 56.90 nS (+0.15 %) at fast_hot, and the
Gm deviation over +-150 mV fell from 1.30 % to 0.45 % there with the core's legs alone
cascoded, because a plain leg's current also moves with s1 and s2 through the input swing.

8. Systematic offset of 4.6 mV and 5.9 mV
-----------------------------------------

The means of the offset samples were 6.5 mV (divide by 4) and 4.4 mV (divide by 2)
(offset bench, 50 samples at tt, schematic), and a run with no mismatch (`signoff sim ... offset --samples 0`, tt, schematic) gave 4.64 mV
and 5.85 mV. A symmetric core should give none.

Cause: the mirrors. With only the mirrors put back to their earlier form, the offset
without mismatch was 4.65 mV and 5.87 mV, and the core and bias tree moved it by less
than 0.1 mV. The d2 output legs drain into pd, near vdd - V_SG, while the d1 output legs
drain into out near vcm, so the finite output resistance of the plain legs made the two
paths unequal.

Fix: the cascodes of entry 7. The offset with no mismatch is now 0.92 mV and 1.31 mV at
tt, 0.67 mV and 0.94 mV at slow_cold, and 1.17 mV and 1.66 mV at fast_hot (same bench,
schematic). What is left is under 5 % of the 3-sigma mismatch spread and was not traced
further.

9. Twice the mirror area broke the phase row
--------------------------------------------

The f0 spread from mismatch is 1.7 % sigma on the schematic and 2.1 % on the extracted
core (ac bench, 30 samples at tt), and a larger unit area was tried to cut it. In the gm bench (30 samples at tt, schematic) the sigma
of Gm was 1.33 nS, 0.99 nS with four times the NMOS mirror area and 1.15 nS with four
times the PMOS turn-around area, so the mirrors give about 90 % of the variance. Twice
the area of both gave 0.97 nS, but the ota_char bench then gave -1.013 deg at slow_cold
(schematic) against the -1 deg limit. One and a half times the area of mirror_div2 alone,
by legs 6:3 and nine turn-around units, gave 1.23 nS (gm bench, tt) and -0.70 deg
(ota_char bench, slow_cold), both on the schematic.

Cause: the mirrors run in weak inversion at a fixed current, so their pole falls in
proportion to the gate area that sets their matching.

Fix: the mirror sizes stay. The f0 spread is centred between the limits by calculation
(doc/design_review.rst, R16) and held by the mismatch rows at three corners.

10. The first drawn core lacked the leg tops
--------------------------------------------

The first layout script drew the core as it was before the cascodes of entry 7, and lvs
refused it: 15 pfet classes in the layout against 18 in the schematic, and nets mb, m1
and m2 unmatched.

Cause: the schematic changed after the layout was started.

Fix: each leg and diode unit is a column of two devices, the 8/16 unit under the vdd bus
and its 8/4 top below it, with m1, m2 and mb on metal2 buses between them. lvs of
signoff/ota_core.toml matches 32 devices and 7 ports.

11. A script error left a stale GDS
-----------------------------------

Magic exits with 0 after an error in its Tcl script, so `make layout` could leave the
previous build/layout/ota_core.gds in place and report success.

Cause: Magic's exit status does not follow its script.

Fix: the layout rule deletes the GDS first and fails unless a new one is written.

12. The crossings script refused every schematic figure
-------------------------------------------------------

The first schematic run of `make crossings` listed all 140 row figures as "none", and the
record ended in failure.

Cause: `signoff sim --schematic` writes "met on the schematic" in each row line, and the
script knew only "met" and "missed".

Fix: the script expects the named view in a schematic run and refuses it in an extracted
one. tests/test_crossings.py holds both cases.

13. The OTA block sweeps took minutes
-------------------------------------

The first model bench at tt (`signoff sim`, extracted core) spent 150 s in its DC sweeps
of the three OTAs over +-0.6 V and of their outputs from vss to vdd. Outside sign-off the
same deck ran in 6 s.

Cause: sign-off runs ngspice in the kit's HSPICE compatibility mode. There every point of
these DC sweeps needed gmin stepping, about 470 Newton iterations a point.

Fix: both sweeps are slow ramps of one transient (60 ms each, 20 V/s at the input), which
runs in 6 s. Output conductance keeps a five-point DC sweep around vcm. The ramp gives the
same currents as the DC sweep within 0.01 nA at -0.6, -0.3, 0, 0.3 and 0.6 V (tt,
ota_div1, ota_div2 and ota_div4).

14. The OTA plateau was refused at fast_hot
-------------------------------------------

The law fit refused ota_div1 at fast_hot (model bench, extracted core), because its
current still rose 2.4 % over the last 100 mV of the +-0.6 V sweep against a first bound
of 2 %. Searching imax above the
measured plateau did not help: the least residual lay at the lower end of the search,
and a second minimum near 1.1 times the plateau gave a p(v) that is not monotonic.

Cause: at 70 C the pair leaves its linear range more gently, so the sweep ends closer to
the knee.

Fix: imax stays the mean measured plateau, and the plateau must have flattened to
within 5 % over the last 100 mV. The law's residual at fast_hot is 0.26 % rms of imax
(model bench, signoff run at commit 12173b5, extracted).

15. The OTA law missed its residual bound at slow_cold
------------------------------------------------------

At slow_cold the law's residual was 1.42 % rms and 2.69 % peak of imax (model bench,
ota_div1, extracted core), against first bounds of 1 % and 3 %.

Cause: with inn at vcm and inp swept, the plateaus differ by 5 % (36.2 and 34.5 nA for
ota_div1), which an odd law cannot follow, and the knee is sharper than tanh. A seventh
power in p made it worse: the fit diverged outside the span it was fitted on.

Fix: the bounds are 2 % rms and 4 % peak of imax, and the law stays odd. The envelope
figures that depend on the plateau agree with the transistors within 0.2 % at every
corner (model bench, env_err_pct, signoff run at commit 12173b5, extracted).

16. The span check refused every sweep that starts below zero
-------------------------------------------------------------

The plots script read the gm bench's sweep from -0.16 V as truncated, and the first model
bench refused its +-0.6 V sweep for the same reason.

Cause: duiband.waveform.check_span scaled the start by (1 + 1e-9), which moves a negative
start the wrong way.

Fix: the tolerance is an absolute one, taken from the larger end of the span.

17. The model's ripple and attack are off by more than 10 %
-----------------------------------------------------------

At tt the model gives 4.26 mV of ripple and 2.28 ms of attack for the 1 kHz, 100 mV
burst, against 4.93 mV and 2.96 ms on transistors (doc/records/envelope_amplitude.txt,
commit 0fc072f). Its rise, release, rejection and overload figures agree within 6.5 %.

Cause, as far as the waveforms show: after each crest, env on transistors falls at
10.8 V/s for about 0.3 ms and then at 6.0 V/s, while the model falls at 4.1 to 4.7 V/s,
the leak alone over the hold capacitance (burst_1k.txt of both views, 19 to 21 ms). The
extra loss comes as the peak OTA swings its output to vss, so it is most likely charge
coupled from the OTA's input pair onto env, which the model's fixed C_in to vss cannot
carry. This was not checked further. The attack moves in steps of one period, because
it ends where a trough of env last dips under its band, so the smaller ripple of the
model ends it one period early.

Fix: none in the model. The datasheet takes the transistor figures of ripple and attack,
and the burst bench holds both at every corner.

At the 250 mV, 1 kHz tone the shortfall grows. At sf, 1.62 V and 0 C the model gives
3.54 mV of ripple against 6.44 mV on transistors, 44.9 % short, while rise, attack and
release agree within 1.8 % (doc/records/model_crossings.txt, commit 7fd2d12, extracted).
The record lists it as a miss.

18. The OTA law could not be fitted at sf, 1.62 V and 0 C
---------------------------------------------------------

The model bench at sf, 1.62 V, 0 C, high R and C stopped with "fitted p(v) is not
monotonic". The plateaus of ota_div1 were 36.3 and 32.2 nA, and the atanh-domain fit gave
a3 = +622 nA/V^3 and a5 = -2098 nA/V^5 (model bench at commit f7fb0a1, extracted).

Cause: the block sweep drove inp alone. At inp = vcm + 0.6 V the pair source rises toward
vdd and squeezes the leg on that side out of saturation, so the short plateau belongs to
the level of the driven gate and not to the sign of v_d. An odd law with one plateau has
to fold to follow it. In the channel OTA_Q and OTA_FB take their signal on inn and the
peak OTA moves both inputs, so a plateau for each sign would also compress the wrong half.
With two plateaus, the output halves 0.5 imax (1 +- t) would change imax at p = 0, and
with rect held at vss the current would jump by about 2 nA as bp - env crossed zero.

Fix: p is built so that its slope is a sum of squares and cannot fold. A leg factor of
each gate's level, fitted from an inp-driven and an inn-driven sweep, carries the squeeze,
and both output halves are built about one standing current k imax. The model bench now
fits at all ten crossings and meets every model row there (doc/records/model_crossings.txt,
commit 7fd2d12), and its figures at the CI corners moved by at most 0.02 points. Two
mistakes were met while the fit was built, each caught before it was committed: the inn
ratio was inverted, which drove its depth to the bound, and the c = 0 edge of the p fit
had wrong coefficients, which a synthetic test showed. A gate with no fitted factor was at
first judged against the 0.5 % leg residual, which a squeeze of 0.9 % could fail, so only
fitted gates are now judged by it.

19. The 500 Hz envelope rippled over 7 % of its rise at fast_hot
-----------------------------------------------------------------

With a leak stack of 60 bias diode units (W=2, L=8), half the channel current of the
1 kHz stack at tt, ch500 rippled 7.63 mV on an 87.8 mV rise at fast_hot, 8.7 % against
the 7 % design target of the constant-Q envelopes (bank_tone_500, `signoff sim` at
fast_hot, circuit of commit 98a1633, extracted core). The row of 10 mV was met.

Cause: at 70 C each unit's drain and source junctions leak to vss, and the stack draws
that leak from env through the units above it. doc/records/leak_stack.txt (`make leak-stack`,
commit 0fef4e6, stacks of kit devices alone) gives 41.2 pA into the
top of 60 units against 25.1 pA out of the bottom at fast_hot, and 120 units still draw
33.6 pA, so a longer stack of the same unit cannot halve the leak. The discharge of env
that is not the stack (rectifier and hold) is only 2.5 pA there (bench bank_leak, `signoff sim
signoff/bank.toml bank_leak --corner fast_hot`, schematic peak holds, 2.46 pA for the
holds of ch1k and ch2k with env at 0.37 V).

Fix: the 500 Hz stack is 36 units of W=1, L=8: half the length of W=2 units for the same
channel current, and a quarter of the junction area. It draws 27.9 pA at fast_hot, and
ch500 ripples 5.62 mV on 88.2 mV (6.4 %), with a release of 23.6 periods at slow_cold
against 30 (bank_tone_500, `signoff sim` at each corner, commit e6e3dcb, extracted core).

20. The drawn mirrors carry three to ten times the estimated wiring on d1 and d2
--------------------------------------------------------------------------------

The extraction of the first drawn mirrors (``signoff extract signoff/mirrors.toml``,
layout of commit 9b0a357) put 13.0, 16.9, 16.4 and 29.6 fF of capacitance on d1 and d2
of mirror_div1, _div2, _div4 and _div8, against the 3 fF of the old wire estimate and the
9 fF that the plan allowed (three times the estimate).

Cause: Magic counts the gate poly of every unit outside its channel, and the poly's
coupling to the unit's own source and drain metal, as wiring of the gate net. Single
units extracted alone give 0.75 fF for a W=1, L=4 unit and 0.59 fF for a W=2, L=2 unit
with no gate contact, so a leg of two bottoms and three tops carries 3.3 fF, and a path of
six to nine legs 13 to 29 fF before any bus is drawn. The estimate had counted only the
route across the array.

Fix: only the last top of each column has a gate contact, and the gates of a column join
through poly bridges across the gaps between the units, which saved about 0.7 fF a unit.
The drawn figures are within 1 fF of the floor of the units themselves, so the budget of
9 fF is missed and stated. What the extra capacitance costs is judged by the mirror_phase
rows (entry 21).

21. Mirror poles under the floors of the plan
---------------------------------------------

The plan holds the NMOS mirror poles at 200 kHz or more and the turn-around at 100 kHz
or more. The mirror_phase bench prints each as the single-pole equivalent of the phase at
20 kHz, from d1 alone (NMOS) and from d2 alone less d1 alone (turn-around). On the
schematic (``signoff sim signoff/mirrors.toml mirror_phase --corner C --schematic``, the
deck and schematics of commit fae5efb) the NMOS poles of mirror_div2 and _div4 are
184 and 186 kHz at tt and 168 and 169 kHz at fast_hot, already under the floor, while
the turn-around poles are 107 to 128 kHz. On the extraction (signoff run of
signoff/mirrors.toml in the CI run of commit fae5efb) the NMOS poles fall by 4 to 5 % and the
turn-around poles by about 10 %, to 96.9 to 100.6 kHz for mirror_div2 and _div4 over the
three corners.

Cause: the self-cascode tops (W=2, L=2) add gate area on d1 and d2 at the same current,
and pd carries 13.5 fF (_div4) to 26 fF (_div2) of drawn capacitance, 6.8 fF of it from
the gate poly and its local-interconnect strap over the well of the turn-around in
mirror_div4.

Fix: none to the sizes, which also set the offset and the f0 spread (entry 9). The
quantity that the floors protect is the excess phase that raises Q, and it is held
directly: each mirror_phase row lets the drawing add at most 0.5 deg of lag at the
highest centre frequency that uses the mirror, the share of ch2k's Q margin left to each
loop OTA. The drawing adds 0.04 to 0.09 deg. The poles of mirror_div8 are half the
others by design, since it carries half the current and serves the 500 Hz channel.

22. The drawn mirrors slowed every bank simulation
--------------------------------------------------

One bank_ac run at tt, with no mismatch, spent 12.8 s in analysis with the schematic
mirrors and 17.6 s with the extracted ones (ngspice's rusage, the run decks of
``signoff sim signoff/bank.toml bank_ac --corner tt --samples 0`` at commit 40ca72c, with
and without the mirrors' layout keys). The circuit grew from 10000 to 11720 equations.
bank_tone_1k at tt took 125 s against 152 s (``signoff sim``, both at once on an idle
machine).

Cause: the 20 to 24 dummy devices of each mirror, every terminal on one supply, are real
BSIM4 instances in the extraction (2020 of the new equations are theirs), and the
coupling capacitance between nets adds entries to the matrix. Most of a bank_ac run is
its operating point, which needs about 1500 iterations of gmin stepping.

Fix: bank_ac solved the operating point twice, once for its idle check and once for the
AC analysis. It now keeps the AC analysis's own operating point (ngspice's
keepopinfo) and writes the idle levels from it, so a run takes about 24 s at tt against 37.7 s
before the mirrors were drawn. In the CI run of commit fae5efb, set-up, tests and the
bank's sign-off took 7889 CPU-s against 8060 before, and the bank's sign-off alone 7869
CPU-s (README section 8). A second CI run of the same bank circuit and benches, at commit
ef95c56, took 8717 CPU-s for the same work, so the budget of 8060 CPU-s is met in one run
and missed by 8 % in the other, and signoff/pending listed it until the change below. A nodeset of every node from
a finished operating point brought the operating point down to 5 iterations (6.3 s of
analysis against 17.6 s) in a scratch run, but the bias nodes alone did not help, and a
generated list of 728 flattened node names would break with any change of the netlist, so
it was not adopted.

Every deck but the two noise decks now solves with KLU (``option klu``), which gives the
same figures as the default sparse solver (bank_ac magnitudes within 2e-8 relative, tone
waveforms within 1e-5 mV) in about two thirds of the time: a bank_ac run at tt took 14.5 s
against 23.0 s, and bank_tone_1k at fast_hot 104 s against 161 s (the run decks of
``signoff sim`` at commit 2f6b1ac, run by hand, four at once). With every leaf extracted,
the CI run of commit 8f509e1 took 5839 CPU-s for set-up, tests and the bank's sign-off,
against 8060 CPU-s before the mirrors were drawn, and the bank's sign-off alone 849 s of
wall time and 5817 CPU-s. .noise keeps the default solver, because KLU breaks it.

23. The extracted hold is 4.4 % larger than its MIM units
---------------------------------------------------------

The model bench fits 10.34 pF on env at tt with the peak hold drawn, against 9.91 pF
with its schematic (``signoff sim signoff/duiband.toml model --corner tt`` at commit
2f6b1ac, and the CI run of commit fae5efb). The extraction of peak_hold holds 451.6 fF
from env to vss as wiring, and the hold_droop bench reads about 4.4 % under the
schematic (5.09 mV extracted against 5.32 mV with ``--schematic`` for the 1 kHz hold at
tt).

Cause: Magic extracts the metal4 strap over the bottom plate of each MIM unit as wiring,
about 107 fF for each 35 um unit. A scratch extraction of the generator's 2 x 2 array
alone gave 431 fF of the 451.6 fF. The top plate lies between the strap and the bottom
plate on env's own net, so most of that capacitance is not in the silicon, and the
drawn hold is likely nearer 9.9 pF than 10.3 pF.

Fix: none in the drawing, since the capacitance lies inside the kit's own MIM cell. The
rows are judged on what sign-off extracts. The droop rows keep margin for the 4.4 %
either way: their least figure is 3.01 mV against 2.12 to 2.34 mV, and their greatest,
7.64 mV (the 1 kHz hold at fast_hot, 3 sigma, with the rectifier of entry 24), would
become about 8.0 mV against 10 mV.
The channel's release is 4 % longer and its ripple 4 % smaller than with the schematic
hold (burst bench at tt: 18.66 against 17.95 ms, 4.62 against 4.80 mV).

24. A short rectifier let one mismatch sample droop 10.3 mV
-----------------------------------------------------------

With the rectifier at W=0.42, L=0.15, the 500 Hz hold drooped 6.43 mV in one period at
fast_hot with rect at vss, but one of the 30 mismatch samples drooped 10.26 mV, over the
10 mV ripple row, and the next four 7.5 to 8.5 mV (signoff run of signoff/bias_hold.toml
at commit 2f6b1ac). The 3 sigma statistic of the row, 9.35 mV, hid the tail.

Cause: with rect low between crests, the rectifier holds env on its source with its gate
and drain at rect, so it leaks from env by its off current. At L=0.15 that current is
short-channel leakage, exponential in a threshold whose mismatch is large on 0.063 um2
of gate. A scratch deck of 30 rectifiers with mismatch at ff, 1.98 V, 70 C, env at
0.37 V and rect at vss gave a median of 0.65 pA but up to 20 pA; at L=0.5 the 30 ranged
from 0.94 to 2.53 pA and at L=1 from 0.87 to 2.19 pA. The 500 Hz hold draws only
27.5 pA from its stack there, so 20 pA more nearly doubles its droop.

Fix: the rectifier is W=0.42, L=0.5. The 500 Hz hold's droop at fast_hot is 6.61 mV and
7.02 mV at 3 sigma, the greatest sample 6.90 mV (``signoff sim signoff/bias_hold.toml
hold_droop --corner fast_hot --samples 30``). The rectifier works in weak inversion at the
same current, so its transconductance and the peak loop are unchanged, and rect gains
about 1 fF of gate. In the drawing the gate contact no longer reaches the drain strap
across the longer gate, so a local-interconnect bridge joins them (lvs found the gate
open before it was added). The peak loop settles in 0.454 and 0.332 ms at slow_cold and
fast_hot, and the burst bench at tt gives the same rise, ripple, release and attack to
within 0.2 % (``signoff sim signoff/duiband.toml``, peak_step and burst).

25. A series tap switch of the usual kind barely conducted at slow_cold
-----------------------------------------------------------------------

The plan put a series switch in every tap of a channel. At slow_cold an OTA's itap sits at
0.65 V (0.97 V under vdd), and a PMOS switch with its gate at vss and its well at vdd passed
1.8 % of the 10 nA tap there (43 % at tt); in a well of its own on itap a 1/1 um switch
passed 12 % (scratch decks of chan_gate on the 1 kHz channel, schematic).

Cause: with its source only 0.65 V over vss, a gate at vss leaves the switch under
threshold, and a well at vdd adds body effect.

Fix: the first cut used NMOS switches with their gates at vdd. The final chan_gate uses a
0.42/0.15 um PMOS in a well of its own tied to its itap, whose gate ramps to vss; it passes
the tap within 0.0055 % of a shorted switch at slow_cold (38.7 mV drop).

26. Every enable and disable stepped vcm by 7 to 9 mV
-----------------------------------------------------

The first chan_gate switched the taps in about 30 us. With vcm driven through 1 MOhm and
20 pF, every turn-on and turn-off of the 1 kHz channel moved vcm by 6.9 to 9.1 mV over the
three corners, against the 2 mV of the mode-change row (block bench benches/chan_gate.sp,
schematic). The parking, which the plan had suspected, moved only about 1 fC.

Cause: four OTAs of a channel take vcm on one input, and each input carries a pair device
and its diffuser gates. When the tap switches, their sources and wells jump by about 0.5 V
in about 30 us, and 0.4 to 0.6 pC flows through vcm at once.

Fix: soft start. Each tap switch's gate is a ramp (a MOS capacitor charged and discharged
by about 0.5 nA copied from vbn), so the switch follows its gate and each OTA turns on and
off over 2 to 4 ms, while no logic gate takes the ramp as an input. The block bench then
gives at most 1.13 mV, and the bank's mode-change row 0.29 to 0.81 mV with another channel
listening (modes_change, three corners, schematic mode leaves in the extracted bank). The
soft start adds up to 4.3 ms to an enable, which the settling row includes.

27. A comparator of single-unit devices made the bank run out of memory
-------------------------------------------------------------------------

The first env_cmp drew every trim, bias and pair unit as its own transistor, 393 to 409
devices, so the three comparators added about 1200 devices to the bank's 2300. Each bank
run took about 3 GB, eight runs in parallel were ended by the kernel's out-of-memory
killer (bank_ac at tt with 30 samples), and a modes_trim run took 94 s.

Cause: the trim DAC holds 255 matched units and its segments switch networks of their own.

Fix: each group of identical units in env_cmp is one device with mult set to its count
(104 devices). The kit scales each device's threshold mismatch by 1/sqrt(W L mult), so a
group's current has the spread of that many units, which is all the trim depends on. The
units are drawn one by one when the leaf is laid out.

28. Two single-channel supply rows are missed by 1 to 5 nA
----------------------------------------------------------

With one channel on, the bank draws 350.3, 376.4 and 436.3 nA at tt for ch500, ch1k and
ch2k alone, against 345, 375 and 435 nA (modes_supply, schematic mode leaves in the
extracted bank). A first cut gave 347.4, 374.7 and 434.7 nA.

Cause: each limit adds the channel's budget of the bank plan, iref and a 15 nA comparator.
ch500's own OTAs draw about 323 nA against the 320 nA estimate, the comparator draws
14.4 nA (13.4 nA in the first cut), and each parked channel's follower 1.4 nA, which the
limit does not count.

Fix: not yet. Halving the followers' current (parking from a rail would then take about
40 ms) and trimming the comparator's tail would recover about 2.4 nA, enough for ch1k and
ch2k but not for ch500. The three rows stand on signoff/pending with these figures.

29. DC sweeps of the comparator took minutes in sign-off
--------------------------------------------------------

The first block bench of env_cmp found its trips with DC sweeps. Run alone it took 10 s;
under signoff every sweep point needed gmin stepping and the bench took 8 minutes, and two
hysteresis sweeps read only 0.5 mV (one sweep step) because a point that gmin stepping
solved from scratch lost the branch.

Cause: as in entry 13, sign-off runs ngspice in a compatibility mode in which a DC sweep
starts each point afresh.

Fix: the trips are read from transient ramps of env, up and down about each code's trip,
and the mean of the two crossings cancels the decision time; the hysteresis is read from a
slower ramp, corrected by that decision time (benches/cmp_trim.sp).

30. The mode leaves made every bank run several times slower
------------------------------------------------------------

With chan_gate and env_cmp in every channel, the bank's operating point at tt took 1604
iterations and 22 s against 1302 iterations and 13.5 s before (bank_ac deck run alone),
and bank_ac took 59 s a run. In the CI run of commit 7eb62f4 each tone deck of
signoff/bank.toml took 390 to 1010 s against about 100 to 160 s before, so the bank's
sign-off no longer fits CI's 30 minutes.

Cause: not found yet. The extra devices (about 450, a fifth of the bank) explain the
operating point but not the tone decks; the comparators, whose trip at the bank's default
code lies 34 mV over each env's idle level, switch during each centre tone, and their
high-gain nodes may hold the time step down while env moves near the trip.

Fix: not yet. The next step is a tone deck timed with the comparators' codes set so that
they never trip, to separate the two causes. The CI time stands on signoff/pending as
ci_time.
