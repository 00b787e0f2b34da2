* ------------------------------------------------------------------------------
* bank_inputs.spice
* Every channel on, default threshold, mid-scale trims
* ------------------------------------------------------------------------------

* ---------------------------------------------------------------- every channel on
xen500    en_500 vdd     logic_level  level=1
xen1k     en_1k vdd      logic_level  level=1
xen2k     en_2k vdd      logic_level  level=1
xmute500  mute_500 vdd   logic_level  level=0
xmute1k   mute_1k vdd    logic_level  level=0
xmute2k   mute_2k vdd    logic_level  level=0
xthr0     thr0 vdd       logic_level  level=0
xthr1     thr1 vdd       logic_level  level=1
xtrim500  trim_500_0 trim_500_1 trim_500_2 trim_500_3 trim_500_4 trim_500_5 trim_500_6 trim_500_7 vdd  trim_code  code=128
xtrim1k   trim_1k_0 trim_1k_1 trim_1k_2 trim_1k_3 trim_1k_4 trim_1k_5 trim_1k_6 trim_1k_7 vdd  trim_code  code=128
xtrim2k   trim_2k_0 trim_2k_1 trim_2k_2 trim_2k_3 trim_2k_4 trim_2k_5 trim_2k_6 trim_2k_7 vdd  trim_code  code=128
