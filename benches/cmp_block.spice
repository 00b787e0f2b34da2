* ------------------------------------------------------------------------------
* cmp_block.spice
* env_cmp alone with its tap, references and logic inputs
* ------------------------------------------------------------------------------

.include logic_drive.spice

* ---------------------------------------------------------------- supply and references
* The tap is the tree's 5 nA PTAT copy. env (source venv) is driven by each
* testbench, so each trip is read against vcm.
vdd     vdd   0     {vdd}
vss     vss   0     0
vvcm    vcm   0     0.28
btap    itap  0     i = 5n * (temper + 273.15) / 300.15

* ---------------------------------------------------------------- logic inputs
* mute and each trim bit through 1 kOhm from a source of each testbench
* (vmute at dmute, vb0 to vb7 at db0 to db7); the channel on and the default
* threshold code 10.
xen     en vdd    logic_level  level=1
xthr0   thr0 vdd  logic_level  level=0
xthr1   thr1 vdd  logic_level  level=1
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
