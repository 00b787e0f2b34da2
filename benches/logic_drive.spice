* ------------------------------------------------------------------------------
* logic_drive.spice
* Static logic levels and trim codes through 1 kOhm
* ------------------------------------------------------------------------------

* A driver's output resistance is about 1 kOhm, and its high level follows
* the supply node, as the platform's logic does while vdd ramps.
.subckt logic_level out vdd level=1
elevel  drive  0    vdd  0  {level}
rdrive  drive  out  1k
.ends logic_level

* bit k of code is floor(code / 2^k) - 2 floor(code / 2^(k+1))
.subckt trim_code b0 b1 b2 b3 b4 b5 b6 b7 vdd code=128
e0  d0  0  vdd  0  {floor(code / 1)   - 2 * floor(code / 2)}
e1  d1  0  vdd  0  {floor(code / 2)   - 2 * floor(code / 4)}
e2  d2  0  vdd  0  {floor(code / 4)   - 2 * floor(code / 8)}
e3  d3  0  vdd  0  {floor(code / 8)   - 2 * floor(code / 16)}
e4  d4  0  vdd  0  {floor(code / 16)  - 2 * floor(code / 32)}
e5  d5  0  vdd  0  {floor(code / 32)  - 2 * floor(code / 64)}
e6  d6  0  vdd  0  {floor(code / 64)  - 2 * floor(code / 128)}
e7  d7  0  vdd  0  {floor(code / 128) - 2 * floor(code / 256)}
r0  d0  b0  1k
r1  d1  b1  1k
r2  d2  b2  1k
r3  d3  b3  1k
r4  d4  b4  1k
r5  d5  b5  1k
r6  d6  b6  1k
r7  d7  b7  1k
.ends trim_code

* every bit of a trim word from one driver, for a bench that steps all
* codes together
.subckt trim_word b0 b1 b2 b3 b4 b5 b6 b7 drive
r0  drive  b0  1k
r1  drive  b1  1k
r2  drive  b2  1k
r3  drive  b3  1k
r4  drive  b4  1k
r5  drive  b5  1k
r6  drive  b6  1k
r7  drive  b7  1k
.ends trim_word
