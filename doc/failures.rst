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
The ac bench gives 994 Hz at tt. The smaller capacitors raise the noise to 224 uV rms
(noise bench, tt), still under the 500 uV limit.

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

The offset bench gives 35 mV at 3 sigma for the divide-by-4 OTA (50 samples at tt),
against the 25 mV design target. The 50 mV limit of the specification is met.

Cause: the output mirror alone gives 24.5 mV at 3 sigma (a scratch mismatch run of
mirror_div4 over 24 seeds at tt). Its PMOS turn-around carries only I_B/4, and more area
would pull its pole under the 100 kHz floor that keeps Q in range.

Fix: none yet. The idle spread of env that follows from it is stated and held by the
envelope_idle_spread row.

6. Centre frequency spread above its 15 % target
------------------------------------------------

The ac bench gives 808 Hz at slow_cold and 1208 Hz at fast_hot, -19 % and +22 % from the
994 Hz at tt, against a design target of 15 %. The 25 % limit is met.

Cause: Gm of the OTAs is 9 % lower at slow_cold than at tt (ota_char bench), and the MIM
capacitance is high there, and both move the other way at fast_hot.

Fix: none yet. The spread is to be revisited when the corners are closed.
