* ------------------------------------------------------------------------------
* peak_blocks.sp
* Block runs of peak_hold for the channel model
* ------------------------------------------------------------------------------

.include ../sources.spice

xbias  iref vss spare_in spare_q spare_fb spare_i spare_pk vbn  bias_tree
xwbias vss iref vbn                                         wire_bias_tree

* rect and env held by sources, so each current is read at its own node
vrect  rect  0  dc 0 ac 0
venv   env   0  dc 0.35 ac 0
xhold  vss vbn rect env                                     peak_hold

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
set noaskquit

* rectifier, forward and reverse, at four env levels
alter venv dc = 0.25
dc vrect 0 0.9 5m
let vr = v(rect)
let irect = -i(vrect)
wrdata rectifier_250.txt vr irect

alter venv dc = 0.35
dc vrect 0 1.0 5m
let vr = v(rect)
let irect = -i(vrect)
wrdata rectifier_350.txt vr irect

alter venv dc = 0.45
dc vrect 0 1.1 5m
let vr = v(rect)
let irect = -i(vrect)
wrdata rectifier_450.txt vr irect

alter venv dc = 0.55
dc vrect 0 1.2 5m
let vr = v(rect)
let irect = -i(vrect)
wrdata rectifier_550.txt vr irect

* release state, rect at vss, total discharge of env over its range
alter venv dc = 0.35
dc venv 0 0.75 5m
let ve = v(env)
let idis = i(venv)
let irect = -i(vrect)
wrdata release.txt ve idis irect

* node capacitance of the block in the release state
alter @venv[acmag] = 1
ac lin 2 1k 2k
let yenv_im = -imag(i(venv))
wrdata hold_ac_env.txt yenv_im

alter @venv[acmag] = 0
alter @vrect[acmag] = 1
ac lin 2 1k 2k
let yrect_im = -imag(i(vrect))
wrdata hold_ac_rect.txt yrect_im
.endc

.end
