v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {bias_tree} -700 -400 0 0 0.5 0.5 {}
T {PTAT reference mirror, five cascoded 10 nA taps} -700 -340 0 0 0.3 0.3 {}
T {Every device is one nfet_01v8 unit W=2 L=8. The leak sink of the peak detector uses
the same unit, so a change here must also be made there.} -700 -290 0 0 0.2 0.2 {}
C {devices/ipin.sym} -600 -120 0 0 {name=p1 lab=iref}
C {devices/iopin.sym} -600 -90 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -600 -60 0 0 {name=p3 lab=itap_in}
C {devices/iopin.sym} -600 -30 0 0 {name=p4 lab=itap_q}
C {devices/iopin.sym} -600 0 0 0 {name=p5 lab=itap_fb}
C {devices/iopin.sym} -600 30 0 0 {name=p6 lab=itap_i}
C {devices/iopin.sym} -600 60 0 0 {name=p7 lab=itap_pk}
C {devices/opin.sym} -560 90 0 0 {name=p8 lab=vbn}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=8 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=ld1 lab=vbn}
C {devices/lab_pin.sym} -20 0 0 0 {name=lg1 lab=vbn}
C {devices/lab_pin.sym} 20 30 0 1 {name=ls1 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=lb1 lab=vss}
T {diode unit, 8 for 1 % tap match} 40 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 L=8 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=ld2 lab=vbn}
C {devices/lab_pin.sym} 280 0 0 0 {name=lg2 lab=vbn}
C {devices/lab_pin.sym} 320 30 0 1 {name=ls2 lab=vss}
C {devices/lab_pin.sym} 320 0 0 1 {name=lb2 lab=vss}
T {diode unit, 8 for 1 % tap match} 340 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3 L=8 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=ld3 lab=vbn}
C {devices/lab_pin.sym} 580 0 0 0 {name=lg3 lab=vbn}
C {devices/lab_pin.sym} 620 30 0 1 {name=ls3 lab=vss}
C {devices/lab_pin.sym} 620 0 0 1 {name=lb3 lab=vss}
T {diode unit, 8 for 1 % tap match} 640 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M4 L=8 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=ld4 lab=vbn}
C {devices/lab_pin.sym} 880 0 0 0 {name=lg4 lab=vbn}
C {devices/lab_pin.sym} 920 30 0 1 {name=ls4 lab=vss}
C {devices/lab_pin.sym} 920 0 0 1 {name=lb4 lab=vss}
T {diode unit, 8 for 1 % tap match} 940 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M5 L=8 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=ld5 lab=vbn}
C {devices/lab_pin.sym} 1180 0 0 0 {name=lg5 lab=vbn}
C {devices/lab_pin.sym} 1220 30 0 1 {name=ls5 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 1 {name=lb5 lab=vss}
T {diode unit, 8 for 1 % tap match} 1240 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M6 L=8 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=ld6 lab=vbn}
C {devices/lab_pin.sym} 1480 0 0 0 {name=lg6 lab=vbn}
C {devices/lab_pin.sym} 1520 30 0 1 {name=ls6 lab=vss}
C {devices/lab_pin.sym} 1520 0 0 1 {name=lb6 lab=vss}
T {diode unit, 8 for 1 % tap match} 1540 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M7 L=8 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=ld7 lab=vbn}
C {devices/lab_pin.sym} 1780 0 0 0 {name=lg7 lab=vbn}
C {devices/lab_pin.sym} 1820 30 0 1 {name=ls7 lab=vss}
C {devices/lab_pin.sym} 1820 0 0 1 {name=lb7 lab=vss}
T {diode unit, 8 for 1 % tap match} 1840 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M8 L=8 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=ld8 lab=vbn}
C {devices/lab_pin.sym} 2080 0 0 0 {name=lg8 lab=vbn}
C {devices/lab_pin.sym} 2120 30 0 1 {name=ls8 lab=vss}
C {devices/lab_pin.sym} 2120 0 0 1 {name=lb8 lab=vss}
T {diode unit, 8 for 1 % tap match} 2140 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M9 L=8 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=ld9 lab=c_in}
C {devices/lab_pin.sym} -20 300 0 0 {name=lg9 lab=vbn}
C {devices/lab_pin.sym} 20 330 0 1 {name=ls9 lab=vss}
C {devices/lab_pin.sym} 20 300 0 1 {name=lb9 lab=vss}
T {tap unit, copy of diode unit} 40 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=M10 L=8 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 1 {name=ld10 lab=c_in}
C {devices/lab_pin.sym} 280 300 0 0 {name=lg10 lab=vbn}
C {devices/lab_pin.sym} 320 330 0 1 {name=ls10 lab=vss}
C {devices/lab_pin.sym} 320 300 0 1 {name=lb10 lab=vss}
T {tap unit, copy of diode unit} 340 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M11 L=8 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 1 {name=ld11 lab=c_in}
C {devices/lab_pin.sym} 580 300 0 0 {name=lg11 lab=vbn}
C {devices/lab_pin.sym} 620 330 0 1 {name=ls11 lab=vss}
C {devices/lab_pin.sym} 620 300 0 1 {name=lb11 lab=vss}
T {tap unit, copy of diode unit} 640 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=M12 L=8 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 1 {name=ld12 lab=c_in}
C {devices/lab_pin.sym} 880 300 0 0 {name=lg12 lab=vbn}
C {devices/lab_pin.sym} 920 330 0 1 {name=ls12 lab=vss}
C {devices/lab_pin.sym} 920 300 0 1 {name=lb12 lab=vss}
T {tap unit, copy of diode unit} 940 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M13 L=8 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 1 {name=ld13 lab=c_in}
C {devices/lab_pin.sym} 1180 300 0 0 {name=lg13 lab=vbn}
C {devices/lab_pin.sym} 1220 330 0 1 {name=ls13 lab=vss}
C {devices/lab_pin.sym} 1220 300 0 1 {name=lb13 lab=vss}
T {tap unit, copy of diode unit} 1240 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=M14 L=8 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 1 {name=ld14 lab=c_in}
C {devices/lab_pin.sym} 1480 300 0 0 {name=lg14 lab=vbn}
C {devices/lab_pin.sym} 1520 330 0 1 {name=ls14 lab=vss}
C {devices/lab_pin.sym} 1520 300 0 1 {name=lb14 lab=vss}
T {tap unit, copy of diode unit} 1540 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=M15 L=8 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 270 0 1 {name=ld15 lab=c_in}
C {devices/lab_pin.sym} 1780 300 0 0 {name=lg15 lab=vbn}
C {devices/lab_pin.sym} 1820 330 0 1 {name=ls15 lab=vss}
C {devices/lab_pin.sym} 1820 300 0 1 {name=lb15 lab=vss}
T {tap unit, copy of diode unit} 1840 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=M16 L=8 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 270 0 1 {name=ld16 lab=c_in}
C {devices/lab_pin.sym} 2080 300 0 0 {name=lg16 lab=vbn}
C {devices/lab_pin.sym} 2120 330 0 1 {name=ls16 lab=vss}
C {devices/lab_pin.sym} 2120 300 0 1 {name=lb16 lab=vss}
T {tap unit, copy of diode unit} 2140 340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M17 L=8 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=ld17 lab=c_q}
C {devices/lab_pin.sym} -20 600 0 0 {name=lg17 lab=vbn}
C {devices/lab_pin.sym} 20 630 0 1 {name=ls17 lab=vss}
C {devices/lab_pin.sym} 20 600 0 1 {name=lb17 lab=vss}
T {tap unit, copy of diode unit} 40 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=M18 L=8 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 1 {name=ld18 lab=c_q}
C {devices/lab_pin.sym} 280 600 0 0 {name=lg18 lab=vbn}
C {devices/lab_pin.sym} 320 630 0 1 {name=ls18 lab=vss}
C {devices/lab_pin.sym} 320 600 0 1 {name=lb18 lab=vss}
T {tap unit, copy of diode unit} 340 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M19 L=8 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 1 {name=ld19 lab=c_q}
C {devices/lab_pin.sym} 580 600 0 0 {name=lg19 lab=vbn}
C {devices/lab_pin.sym} 620 630 0 1 {name=ls19 lab=vss}
C {devices/lab_pin.sym} 620 600 0 1 {name=lb19 lab=vss}
T {tap unit, copy of diode unit} 640 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=M20 L=8 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 1 {name=ld20 lab=c_q}
C {devices/lab_pin.sym} 880 600 0 0 {name=lg20 lab=vbn}
C {devices/lab_pin.sym} 920 630 0 1 {name=ls20 lab=vss}
C {devices/lab_pin.sym} 920 600 0 1 {name=lb20 lab=vss}
T {tap unit, copy of diode unit} 940 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M21 L=8 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=ld21 lab=c_q}
C {devices/lab_pin.sym} 1180 600 0 0 {name=lg21 lab=vbn}
C {devices/lab_pin.sym} 1220 630 0 1 {name=ls21 lab=vss}
C {devices/lab_pin.sym} 1220 600 0 1 {name=lb21 lab=vss}
T {tap unit, copy of diode unit} 1240 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=M22 L=8 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 1 {name=ld22 lab=c_q}
C {devices/lab_pin.sym} 1480 600 0 0 {name=lg22 lab=vbn}
C {devices/lab_pin.sym} 1520 630 0 1 {name=ls22 lab=vss}
C {devices/lab_pin.sym} 1520 600 0 1 {name=lb22 lab=vss}
T {tap unit, copy of diode unit} 1540 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=M23 L=8 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 1 {name=ld23 lab=c_q}
C {devices/lab_pin.sym} 1780 600 0 0 {name=lg23 lab=vbn}
C {devices/lab_pin.sym} 1820 630 0 1 {name=ls23 lab=vss}
C {devices/lab_pin.sym} 1820 600 0 1 {name=lb23 lab=vss}
T {tap unit, copy of diode unit} 1840 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 600 0 0 {name=M24 L=8 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 570 0 1 {name=ld24 lab=c_q}
C {devices/lab_pin.sym} 2080 600 0 0 {name=lg24 lab=vbn}
C {devices/lab_pin.sym} 2120 630 0 1 {name=ls24 lab=vss}
C {devices/lab_pin.sym} 2120 600 0 1 {name=lb24 lab=vss}
T {tap unit, copy of diode unit} 2140 640 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M25 L=8 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=ld25 lab=c_fb}
C {devices/lab_pin.sym} -20 900 0 0 {name=lg25 lab=vbn}
C {devices/lab_pin.sym} 20 930 0 1 {name=ls25 lab=vss}
C {devices/lab_pin.sym} 20 900 0 1 {name=lb25 lab=vss}
T {tap unit, copy of diode unit} 40 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=M26 L=8 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 870 0 1 {name=ld26 lab=c_fb}
C {devices/lab_pin.sym} 280 900 0 0 {name=lg26 lab=vbn}
C {devices/lab_pin.sym} 320 930 0 1 {name=ls26 lab=vss}
C {devices/lab_pin.sym} 320 900 0 1 {name=lb26 lab=vss}
T {tap unit, copy of diode unit} 340 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=M27 L=8 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 870 0 1 {name=ld27 lab=c_fb}
C {devices/lab_pin.sym} 580 900 0 0 {name=lg27 lab=vbn}
C {devices/lab_pin.sym} 620 930 0 1 {name=ls27 lab=vss}
C {devices/lab_pin.sym} 620 900 0 1 {name=lb27 lab=vss}
T {tap unit, copy of diode unit} 640 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 900 0 0 {name=M28 L=8 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 870 0 1 {name=ld28 lab=c_fb}
C {devices/lab_pin.sym} 880 900 0 0 {name=lg28 lab=vbn}
C {devices/lab_pin.sym} 920 930 0 1 {name=ls28 lab=vss}
C {devices/lab_pin.sym} 920 900 0 1 {name=lb28 lab=vss}
T {tap unit, copy of diode unit} 940 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=M29 L=8 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 1 {name=ld29 lab=c_fb}
C {devices/lab_pin.sym} 1180 900 0 0 {name=lg29 lab=vbn}
C {devices/lab_pin.sym} 1220 930 0 1 {name=ls29 lab=vss}
C {devices/lab_pin.sym} 1220 900 0 1 {name=lb29 lab=vss}
T {tap unit, copy of diode unit} 1240 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 900 0 0 {name=M30 L=8 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 870 0 1 {name=ld30 lab=c_fb}
C {devices/lab_pin.sym} 1480 900 0 0 {name=lg30 lab=vbn}
C {devices/lab_pin.sym} 1520 930 0 1 {name=ls30 lab=vss}
C {devices/lab_pin.sym} 1520 900 0 1 {name=lb30 lab=vss}
T {tap unit, copy of diode unit} 1540 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 900 0 0 {name=M31 L=8 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 870 0 1 {name=ld31 lab=c_fb}
C {devices/lab_pin.sym} 1780 900 0 0 {name=lg31 lab=vbn}
C {devices/lab_pin.sym} 1820 930 0 1 {name=ls31 lab=vss}
C {devices/lab_pin.sym} 1820 900 0 1 {name=lb31 lab=vss}
T {tap unit, copy of diode unit} 1840 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 900 0 0 {name=M32 L=8 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 870 0 1 {name=ld32 lab=c_fb}
C {devices/lab_pin.sym} 2080 900 0 0 {name=lg32 lab=vbn}
C {devices/lab_pin.sym} 2120 930 0 1 {name=ls32 lab=vss}
C {devices/lab_pin.sym} 2120 900 0 1 {name=lb32 lab=vss}
T {tap unit, copy of diode unit} 2140 940 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M33 L=8 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=ld33 lab=c_i}
C {devices/lab_pin.sym} -20 1200 0 0 {name=lg33 lab=vbn}
C {devices/lab_pin.sym} 20 1230 0 1 {name=ls33 lab=vss}
C {devices/lab_pin.sym} 20 1200 0 1 {name=lb33 lab=vss}
T {tap unit, copy of diode unit} 40 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=M34 L=8 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1170 0 1 {name=ld34 lab=c_i}
C {devices/lab_pin.sym} 280 1200 0 0 {name=lg34 lab=vbn}
C {devices/lab_pin.sym} 320 1230 0 1 {name=ls34 lab=vss}
C {devices/lab_pin.sym} 320 1200 0 1 {name=lb34 lab=vss}
T {tap unit, copy of diode unit} 340 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=M35 L=8 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1170 0 1 {name=ld35 lab=c_i}
C {devices/lab_pin.sym} 580 1200 0 0 {name=lg35 lab=vbn}
C {devices/lab_pin.sym} 620 1230 0 1 {name=ls35 lab=vss}
C {devices/lab_pin.sym} 620 1200 0 1 {name=lb35 lab=vss}
T {tap unit, copy of diode unit} 640 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=M36 L=8 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1170 0 1 {name=ld36 lab=c_i}
C {devices/lab_pin.sym} 880 1200 0 0 {name=lg36 lab=vbn}
C {devices/lab_pin.sym} 920 1230 0 1 {name=ls36 lab=vss}
C {devices/lab_pin.sym} 920 1200 0 1 {name=lb36 lab=vss}
T {tap unit, copy of diode unit} 940 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=M37 L=8 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=ld37 lab=c_i}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=lg37 lab=vbn}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=ls37 lab=vss}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=lb37 lab=vss}
T {tap unit, copy of diode unit} 1240 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1200 0 0 {name=M38 L=8 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1170 0 1 {name=ld38 lab=c_i}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=lg38 lab=vbn}
C {devices/lab_pin.sym} 1520 1230 0 1 {name=ls38 lab=vss}
C {devices/lab_pin.sym} 1520 1200 0 1 {name=lb38 lab=vss}
T {tap unit, copy of diode unit} 1540 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1200 0 0 {name=M39 L=8 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1170 0 1 {name=ld39 lab=c_i}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=lg39 lab=vbn}
C {devices/lab_pin.sym} 1820 1230 0 1 {name=ls39 lab=vss}
C {devices/lab_pin.sym} 1820 1200 0 1 {name=lb39 lab=vss}
T {tap unit, copy of diode unit} 1840 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1200 0 0 {name=M40 L=8 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1170 0 1 {name=ld40 lab=c_i}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=lg40 lab=vbn}
C {devices/lab_pin.sym} 2120 1230 0 1 {name=ls40 lab=vss}
C {devices/lab_pin.sym} 2120 1200 0 1 {name=lb40 lab=vss}
T {tap unit, copy of diode unit} 2140 1240 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=M41 L=8 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 1 {name=ld41 lab=c_pk}
C {devices/lab_pin.sym} -20 1500 0 0 {name=lg41 lab=vbn}
C {devices/lab_pin.sym} 20 1530 0 1 {name=ls41 lab=vss}
C {devices/lab_pin.sym} 20 1500 0 1 {name=lb41 lab=vss}
T {tap unit, copy of diode unit} 40 1540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1500 0 0 {name=M42 L=8 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1470 0 1 {name=ld42 lab=c_pk}
C {devices/lab_pin.sym} 280 1500 0 0 {name=lg42 lab=vbn}
C {devices/lab_pin.sym} 320 1530 0 1 {name=ls42 lab=vss}
C {devices/lab_pin.sym} 320 1500 0 1 {name=lb42 lab=vss}
T {tap unit, copy of diode unit} 340 1540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1500 0 0 {name=M43 L=8 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1470 0 1 {name=ld43 lab=c_pk}
C {devices/lab_pin.sym} 580 1500 0 0 {name=lg43 lab=vbn}
C {devices/lab_pin.sym} 620 1530 0 1 {name=ls43 lab=vss}
C {devices/lab_pin.sym} 620 1500 0 1 {name=lb43 lab=vss}
T {tap unit, copy of diode unit} 640 1540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1500 0 0 {name=M44 L=8 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1470 0 1 {name=ld44 lab=c_pk}
C {devices/lab_pin.sym} 880 1500 0 0 {name=lg44 lab=vbn}
C {devices/lab_pin.sym} 920 1530 0 1 {name=ls44 lab=vss}
C {devices/lab_pin.sym} 920 1500 0 1 {name=lb44 lab=vss}
T {tap unit, copy of diode unit} 940 1540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=M45 L=8 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=ld45 lab=c_pk}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=lg45 lab=vbn}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=ls45 lab=vss}
C {devices/lab_pin.sym} 1220 1500 0 1 {name=lb45 lab=vss}
T {tap unit, copy of diode unit} 1240 1540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1500 0 0 {name=M46 L=8 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1470 0 1 {name=ld46 lab=c_pk}
C {devices/lab_pin.sym} 1480 1500 0 0 {name=lg46 lab=vbn}
C {devices/lab_pin.sym} 1520 1530 0 1 {name=ls46 lab=vss}
C {devices/lab_pin.sym} 1520 1500 0 1 {name=lb46 lab=vss}
T {tap unit, copy of diode unit} 1540 1540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1500 0 0 {name=M47 L=8 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1470 0 1 {name=ld47 lab=c_pk}
C {devices/lab_pin.sym} 1780 1500 0 0 {name=lg47 lab=vbn}
C {devices/lab_pin.sym} 1820 1530 0 1 {name=ls47 lab=vss}
C {devices/lab_pin.sym} 1820 1500 0 1 {name=lb47 lab=vss}
T {tap unit, copy of diode unit} 1840 1540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1500 0 0 {name=M48 L=8 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1470 0 1 {name=ld48 lab=c_pk}
C {devices/lab_pin.sym} 2080 1500 0 0 {name=lg48 lab=vbn}
C {devices/lab_pin.sym} 2120 1530 0 1 {name=ls48 lab=vss}
C {devices/lab_pin.sym} 2120 1500 0 1 {name=lb48 lab=vss}
T {tap unit, copy of diode unit} 2140 1540 0 0 0.15 0.15 {}
T {Cascodes} -700 1800 0 0 0.3 0.3 {}
T {Each tap drain sits at vdd less the V_SG of the core's local diode, so a plain tap
follows the supply by about 3 % over 1.62 to 1.98 V. The cascode holds every tap
drain at vbn, the diode's own V_DS.} -700 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=M49 L=8 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1970 0 1 {name=ld49 lab=iref}
C {devices/lab_pin.sym} -20 2000 0 0 {name=lg49 lab=iref}
C {devices/lab_pin.sym} 20 2030 0 1 {name=ls49 lab=vbn}
C {devices/lab_pin.sym} 20 2000 0 1 {name=lb49 lab=vss}
T {cascode diode, sets the cascode gate one V_GS above vbn} 40 2040 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2000 0 0 {name=M50 L=8 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1970 0 1 {name=ld50 lab=itap_in}
C {devices/lab_pin.sym} 280 2000 0 0 {name=lg50 lab=iref}
C {devices/lab_pin.sym} 320 2030 0 1 {name=ls50 lab=c_in}
C {devices/lab_pin.sym} 320 2000 0 1 {name=lb50 lab=vss}
T {tap cascode, copy of the cascode diode} 340 2040 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2000 0 0 {name=M51 L=8 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1970 0 1 {name=ld51 lab=itap_q}
C {devices/lab_pin.sym} 580 2000 0 0 {name=lg51 lab=iref}
C {devices/lab_pin.sym} 620 2030 0 1 {name=ls51 lab=c_q}
C {devices/lab_pin.sym} 620 2000 0 1 {name=lb51 lab=vss}
T {tap cascode, copy of the cascode diode} 640 2040 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2000 0 0 {name=M52 L=8 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1970 0 1 {name=ld52 lab=itap_fb}
C {devices/lab_pin.sym} 880 2000 0 0 {name=lg52 lab=iref}
C {devices/lab_pin.sym} 920 2030 0 1 {name=ls52 lab=c_fb}
C {devices/lab_pin.sym} 920 2000 0 1 {name=lb52 lab=vss}
T {tap cascode, copy of the cascode diode} 940 2040 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2000 0 0 {name=M53 L=8 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1970 0 1 {name=ld53 lab=itap_i}
C {devices/lab_pin.sym} 1180 2000 0 0 {name=lg53 lab=iref}
C {devices/lab_pin.sym} 1220 2030 0 1 {name=ls53 lab=c_i}
C {devices/lab_pin.sym} 1220 2000 0 1 {name=lb53 lab=vss}
T {tap cascode, copy of the cascode diode} 1240 2040 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2000 0 0 {name=M54 L=8 W=2 nf=1 mult=1 ad="'W * 0.29'" pd="'2*(W + 0.29)'" as="'W * 0.29'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1970 0 1 {name=ld54 lab=itap_pk}
C {devices/lab_pin.sym} 1480 2000 0 0 {name=lg54 lab=iref}
C {devices/lab_pin.sym} 1520 2030 0 1 {name=ls54 lab=c_pk}
C {devices/lab_pin.sym} 1520 2000 0 1 {name=lb54 lab=vss}
T {tap cascode, copy of the cascode diode} 1540 2040 0 0 0.15 0.15 {}
