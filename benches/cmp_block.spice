* ------------------------------------------------------------------------------
* cmp_block.spice
* env_cmp alone with its tap, references and logic inputs
* ------------------------------------------------------------------------------

.include logic_drive.spice

* ---------------------------------------------------------------- supply and references
* The tap is the tree's 5 nA PTAT copy; env and vcm are driven, so each
* trip is read against vcm.
vdd     vdd   0     {vdd}
vss     vss   0     0
vvcm    vcm   0     0.28
venv    env   0     0.28
btap    itap  0     i = 5n * (temper + 273.15) / 300.15

* ---------------------------------------------------------------- logic inputs
* mute and each trim bit from a source that the testbench alters, through
* 1 kOhm; the channel on and the default threshold code 10.
xen     en vdd    logic_level  level=1
xthr0   thr0 vdd  logic_level  level=0
xthr1   thr1 vdd  logic_level  level=1
vmute   dmute  0  {vdd}
vb0     db0    0  0
vb1     db1    0  0
vb2     db2    0  0
vb3     db3    0  0
vb4     db4    0  0
vb5     db5    0  0
vb6     db6    0  0
vb7     db7    0  0
rmute   dmute  mute   1k
rb0     db0    trim0  1k
rb1     db1    trim1  1k
rb2     db2    trim2  1k
rb3     db3    trim3  1k
rb4     db4    trim4  1k
rb5     db5    trim5  1k
rb6     db6    trim6  1k
rb7     db7    trim7  1k

xcmp    vdd vss itap env vcm en mute thr0 thr1 trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 out  env_cmp
cout    out   vss   10f
