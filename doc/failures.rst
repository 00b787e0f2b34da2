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
in each diffuser (ratio 0.2), the deviation is 1.98 % at tt (`make ratio-sweep`)
and the pair needs 1.09 V of V_SG at slow_cold.
