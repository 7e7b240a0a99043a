v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ports} -560 -660 0 0 0.4 0.4 {}
T {Bias and read currents} 0 -660 0 0 0.4 0.4 {}
T {Reference resistor and input capacitors} 1560 -660 0 0 0.4 0.4 {}
T {Strobe delay and AND gate} 2480 -660 0 0 0.4 0.4 {}
T {Comparator} 5040 -660 0 0 0.4 0.4 {}
T {Output inverters and latch} 6580 -660 0 0 0.4 0.4 {}
T {Ready detector and latch clear} 8700 -660 0 0 0.4 0.4 {}
N 160 -500 160 -540 {}
N 160 -340 160 -300 {}
N 60 -420 0 -420 {}
N 260 -420 320 -420 {}
N 540 -260 500 -260 {}
N 580 -290 580 -340 {}
N 580 -230 580 -180 {}
N 580 -260 670 -260 {}
N 670 -260 670 -180 {}
N 580 -180 670 -180 {}
N 860 -260 820 -260 {}
N 900 -290 900 -340 {}
N 900 -230 900 -180 {}
N 900 -260 980 -260 {}
N 1180 -260 1140 -260 {}
N 1220 -290 1220 -340 {}
N 1220 -230 1220 -180 {}
N 1220 -260 1300 -260 {}
N 860 -20 820 -20 {}
N 900 -50 900 -100 {}
N 900 10 900 60 {}
N 900 -20 990 -20 {}
N 990 -20 990 60 {}
N 900 60 990 60 {}
N 1180 -20 1140 -20 {}
N 1220 -50 1220 -100 {}
N 1220 10 1220 60 {}
N 1220 -20 1310 -20 {}
N 1310 -20 1310 60 {}
N 1220 60 1310 60 {}
N 1940 -530 1940 -580 {}
N 1940 -470 1940 -420 {}
N 1660 -260 1620 -260 {}
N 1700 -290 1700 -320 {}
N 1700 -320 1790 -320 {}
N 1790 -320 1790 -260 {}
N 1700 -260 1790 -260 {}
N 1790 -260 1790 -180 {}
N 1700 -230 1700 -180 {}
N 1700 -180 1790 -180 {}
N 1980 -260 1940 -260 {}
N 2020 -290 2020 -320 {}
N 2020 -320 2110 -320 {}
N 2110 -320 2110 -260 {}
N 2020 -260 2110 -260 {}
N 2110 -260 2110 -180 {}
N 2020 -230 2020 -180 {}
N 2020 -180 2110 -180 {}
N 2580 -500 2540 -500 {}
N 2620 -470 2620 -420 {}
N 2620 -530 2620 -580 {}
N 2620 -500 2710 -500 {}
N 2710 -500 2710 -580 {}
N 2620 -580 2710 -580 {}
N 2580 -260 2540 -260 {}
N 2620 -290 2620 -340 {}
N 2620 -230 2620 -180 {}
N 2620 -260 2710 -260 {}
N 2710 -260 2710 -180 {}
N 2620 -180 2710 -180 {}
N 2580 20 2540 20 {}
N 2620 -10 2620 -40 {}
N 2620 -40 2710 -40 {}
N 2710 -40 2710 20 {}
N 2620 20 2710 20 {}
N 2710 20 2710 100 {}
N 2620 50 2620 100 {}
N 2620 100 2710 100 {}
N 2900 -500 2860 -500 {}
N 2940 -470 2940 -420 {}
N 2940 -530 2940 -580 {}
N 2940 -500 3030 -500 {}
N 3030 -500 3030 -580 {}
N 2940 -580 3030 -580 {}
N 2900 -260 2860 -260 {}
N 2940 -290 2940 -340 {}
N 2940 -230 2940 -180 {}
N 2940 -260 3030 -260 {}
N 3030 -260 3030 -180 {}
N 2940 -180 3030 -180 {}
N 3220 -500 3180 -500 {}
N 3260 -470 3260 -420 {}
N 3260 -530 3260 -580 {}
N 3260 -500 3350 -500 {}
N 3350 -500 3350 -580 {}
N 3260 -580 3350 -580 {}
N 3220 -260 3180 -260 {}
N 3260 -290 3260 -340 {}
N 3260 -230 3260 -180 {}
N 3260 -260 3350 -260 {}
N 3350 -260 3350 -180 {}
N 3260 -180 3350 -180 {}
N 3220 20 3180 20 {}
N 3260 -10 3260 -40 {}
N 3260 -40 3350 -40 {}
N 3350 -40 3350 20 {}
N 3260 20 3350 20 {}
N 3350 20 3350 100 {}
N 3260 50 3260 100 {}
N 3260 100 3350 100 {}
N 3540 -500 3500 -500 {}
N 3580 -470 3580 -420 {}
N 3580 -530 3580 -580 {}
N 3580 -500 3670 -500 {}
N 3670 -500 3670 -580 {}
N 3580 -580 3670 -580 {}
N 3540 -260 3500 -260 {}
N 3580 -290 3580 -340 {}
N 3580 -230 3580 -180 {}
N 3580 -260 3670 -260 {}
N 3670 -260 3670 -180 {}
N 3580 -180 3670 -180 {}
N 3900 -500 3860 -500 {}
N 3940 -470 3940 -420 {}
N 3940 -530 3940 -580 {}
N 3940 -500 4030 -500 {}
N 4030 -500 4030 -580 {}
N 3940 -580 4030 -580 {}
N 4220 -500 4180 -500 {}
N 4260 -470 4260 -420 {}
N 4260 -530 4260 -580 {}
N 4260 -500 4350 -500 {}
N 4350 -500 4350 -580 {}
N 4260 -580 4350 -580 {}
N 3900 -260 3860 -260 {}
N 3940 -290 3940 -340 {}
N 3940 -230 3940 -180 {}
N 3940 -260 4020 -260 {}
N 3900 -20 3860 -20 {}
N 3940 -50 3940 -100 {}
N 3940 10 3940 60 {}
N 3940 -20 4030 -20 {}
N 4030 -20 4030 60 {}
N 4540 -500 4500 -500 {}
N 4580 -470 4580 -420 {}
N 4580 -530 4580 -580 {}
N 4580 -500 4670 -500 {}
N 4670 -500 4670 -580 {}
N 4580 -580 4670 -580 {}
N 4540 -260 4500 -260 {}
N 4580 -290 4580 -340 {}
N 4580 -230 4580 -180 {}
N 4580 -260 4670 -260 {}
N 4670 -260 4670 -180 {}
N 4580 -180 4670 -180 {}
N 5600 220 5560 220 {}
N 5640 190 5640 140 {}
N 5640 250 5640 300 {}
N 5640 220 5730 220 {}
N 5730 220 5730 300 {}
N 5640 300 5730 300 {}
N 5440 -20 5400 -20 {}
N 5480 -50 5480 -100 {}
N 5480 10 5480 60 {}
N 5480 -20 5560 -20 {}
N 5760 -20 5720 -20 {}
N 5800 -50 5800 -100 {}
N 5800 10 5800 60 {}
N 5800 -20 5880 -20 {}
N 5440 -260 5400 -260 {}
N 5480 -290 5480 -340 {}
N 5480 -230 5480 -180 {}
N 5480 -260 5560 -260 {}
N 5760 -260 5720 -260 {}
N 5800 -290 5800 -340 {}
N 5800 -230 5800 -180 {}
N 5800 -260 5880 -260 {}
N 5440 -500 5400 -500 {}
N 5480 -470 5480 -420 {}
N 5480 -530 5480 -580 {}
N 5480 -500 5570 -500 {}
N 5570 -500 5570 -580 {}
N 5480 -580 5570 -580 {}
N 5760 -500 5720 -500 {}
N 5800 -470 5800 -420 {}
N 5800 -530 5800 -580 {}
N 5800 -500 5890 -500 {}
N 5890 -500 5890 -580 {}
N 5800 -580 5890 -580 {}
N 5120 -500 5080 -500 {}
N 5160 -470 5160 -420 {}
N 5160 -530 5160 -580 {}
N 5160 -500 5250 -500 {}
N 5250 -500 5250 -580 {}
N 5160 -580 5250 -580 {}
N 6080 -500 6040 -500 {}
N 6120 -470 6120 -420 {}
N 6120 -530 6120 -580 {}
N 6120 -500 6210 -500 {}
N 6210 -500 6210 -580 {}
N 6120 -580 6210 -580 {}
N 5120 -260 5080 -260 {}
N 5160 -230 5160 -180 {}
N 5160 -290 5160 -340 {}
N 5160 -260 5250 -260 {}
N 5250 -260 5250 -340 {}
N 5160 -340 5250 -340 {}
N 6080 -260 6040 -260 {}
N 6120 -230 6120 -180 {}
N 6120 -290 6120 -340 {}
N 6120 -260 6210 -260 {}
N 6210 -260 6210 -340 {}
N 6120 -340 6210 -340 {}
N 6680 -500 6640 -500 {}
N 6720 -470 6720 -420 {}
N 6720 -530 6720 -580 {}
N 6720 -500 6810 -500 {}
N 6810 -500 6810 -580 {}
N 6720 -580 6810 -580 {}
N 6680 -260 6640 -260 {}
N 6720 -290 6720 -340 {}
N 6720 -230 6720 -180 {}
N 6720 -260 6810 -260 {}
N 6810 -260 6810 -180 {}
N 6720 -180 6810 -180 {}
N 7000 -500 6960 -500 {}
N 7040 -470 7040 -420 {}
N 7040 -530 7040 -580 {}
N 7040 -500 7130 -500 {}
N 7130 -500 7130 -580 {}
N 7040 -580 7130 -580 {}
N 7000 -260 6960 -260 {}
N 7040 -290 7040 -340 {}
N 7040 -230 7040 -180 {}
N 7040 -260 7130 -260 {}
N 7130 -260 7130 -180 {}
N 7040 -180 7130 -180 {}
N 7320 -500 7280 -500 {}
N 7360 -470 7360 -420 {}
N 7360 -530 7360 -580 {}
N 7360 -500 7450 -500 {}
N 7450 -500 7450 -580 {}
N 7360 -580 7450 -580 {}
N 7320 -260 7280 -260 {}
N 7360 -230 7360 -180 {}
N 7360 -290 7360 -340 {}
N 7360 -260 7440 -260 {}
N 7320 20 7280 20 {}
N 7360 -10 7360 -60 {}
N 7360 50 7360 100 {}
N 7360 20 7450 20 {}
N 7450 20 7450 100 {}
N 7360 100 7450 100 {}
N 7640 20 7600 20 {}
N 7680 -10 7680 -60 {}
N 7680 50 7680 100 {}
N 7680 20 7770 20 {}
N 7770 20 7770 100 {}
N 7680 100 7770 100 {}
N 7960 -500 7920 -500 {}
N 8000 -470 8000 -420 {}
N 8000 -530 8000 -580 {}
N 8000 -500 8090 -500 {}
N 8090 -500 8090 -580 {}
N 8000 -580 8090 -580 {}
N 7960 -260 7920 -260 {}
N 8000 -230 8000 -180 {}
N 8000 -290 8000 -340 {}
N 8000 -260 8080 -260 {}
N 7960 20 7920 20 {}
N 8000 -10 8000 -60 {}
N 8000 50 8000 100 {}
N 8000 20 8090 20 {}
N 8090 20 8090 100 {}
N 8000 100 8090 100 {}
N 8280 20 8240 20 {}
N 8320 -10 8320 -60 {}
N 8320 50 8320 100 {}
N 8320 20 8410 20 {}
N 8410 20 8410 100 {}
N 8320 100 8410 100 {}
N 4220 -260 4180 -260 {}
N 4260 -290 4260 -340 {}
N 4260 -230 4260 -180 {}
N 4260 -260 4340 -260 {}
N 3900 220 3860 220 {}
N 3940 190 3940 140 {}
N 3940 250 3940 300 {}
N 3940 220 4020 220 {}
N 7320 260 7280 260 {}
N 7360 230 7360 180 {}
N 7360 290 7360 340 {}
N 7360 260 7440 260 {}
N 7960 260 7920 260 {}
N 8000 230 8000 180 {}
N 8000 290 8000 340 {}
N 8000 260 8080 260 {}
N 8880 20 8840 20 {}
N 8920 -10 8920 -60 {}
N 8920 50 8920 100 {}
N 8920 20 9000 20 {}
N 8880 -500 8840 -500 {}
N 8920 -530 8920 -580 {}
N 8920 -470 8920 -420 {}
N 8920 -500 9000 -500 {}
N 8880 260 8840 260 {}
N 8920 230 8920 180 {}
N 8920 290 8920 340 {}
N 8920 260 9000 260 {}
N 8880 -260 8840 -260 {}
N 8920 -290 8920 -340 {}
N 8920 -230 8920 -180 {}
N 8920 -260 9000 -260 {}
N 9200 -500 9160 -500 {}
N 9240 -530 9240 -580 {}
N 9240 -470 9240 -420 {}
N 9240 -500 9320 -500 {}
N 9200 -260 9160 -260 {}
N 9240 -290 9240 -340 {}
N 9240 -230 9240 -180 {}
N 9240 -260 9320 -260 {}
N 9520 -500 9480 -500 {}
N 9560 -530 9560 -580 {}
N 9560 -470 9560 -420 {}
N 9560 -500 9640 -500 {}
N 9520 -260 9480 -260 {}
N 9560 -290 9560 -340 {}
N 9560 -230 9560 -180 {}
N 9560 -260 9640 -260 {}
N 9840 -500 9800 -500 {}
N 9880 -530 9880 -580 {}
N 9880 -470 9880 -420 {}
N 9880 -500 9960 -500 {}
N 9840 -260 9800 -260 {}
N 9880 -290 9880 -340 {}
N 9880 -230 9880 -180 {}
N 9880 -260 9960 -260 {}
N 10160 -500 10120 -500 {}
N 10200 -530 10200 -580 {}
N 10200 -470 10200 -420 {}
N 10200 -500 10280 -500 {}
N 10160 -260 10120 -260 {}
N 10200 -290 10200 -340 {}
N 10200 -230 10200 -180 {}
N 10200 -260 10280 -260 {}
N 10480 -500 10440 -500 {}
N 10520 -530 10520 -580 {}
N 10520 -470 10520 -420 {}
N 10520 -500 10600 -500 {}
N 10480 -260 10440 -260 {}
N 10520 -290 10520 -340 {}
N 10520 -230 10520 -180 {}
N 10520 -260 10600 -260 {}
N 10480 20 10440 20 {}
N 10520 -10 10520 -60 {}
N 10520 50 10520 100 {}
N 10520 20 10600 20 {}
N 10480 260 10440 260 {}
N 10520 230 10520 180 {}
N 10520 290 10520 340 {}
N 10520 260 10600 260 {}
N 10800 -500 10760 -500 {}
N 10840 -530 10840 -580 {}
N 10840 -470 10840 -420 {}
N 10840 -500 10920 -500 {}
N 10800 -260 10760 -260 {}
N 10840 -290 10840 -340 {}
N 10840 -230 10840 -180 {}
N 10840 -260 10920 -260 {}
C {devices/iopin.sym} -520 -560 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -520 -500 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -520 -440 0 0 {name=p3 lab=FUSE}
C {devices/ipin.sym} -440 -380 0 0 {name=p4 lab=RDEN}
C {devices/opin.sym} -520 -320 0 0 {name=p5 lab=Q}
C {devices/opin.sym} -520 -200 0 0 {name=p7p lab=READY}
C {devices/ipin.sym} -440 -260 0 0 {name=p6 lab=TRIM[4:0]}
C {ztc_iref/ztc_iref.sym} 160 -420 0 0 {name=xref}
C {devices/lab_pin.sym} 160 -540 0 1 {name=p7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 160 -300 0 1 {name=p8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 0 -420 0 0 {name=p9 sig_type=std_logic lab=TRIM[4:0]}
C {devices/lab_pin.sym} 320 -420 0 1 {name=p10 sig_type=std_logic lab=IREF}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -260 0 0 {name=MD
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 500 -260 0 0 {name=p11 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 580 -340 0 1 {name=p12 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 580 -180 0 0 {name=p13 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -260 0 0 {name=MF
l=1u
w=1u
ng=1
m=10
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -260 0 0 {name=p14 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 900 -340 0 1 {name=p15 sig_type=std_logic lab=FUSE}
C {devices/lab_pin.sym} 900 -180 0 1 {name=p16 sig_type=std_logic lab=SF}
C {devices/lab_pin.sym} 980 -260 0 1 {name=p17 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -260 0 0 {name=MR
l=1u
w=1u
ng=1
m=10
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 -260 0 0 {name=p18 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1220 -340 0 1 {name=p19 sig_type=std_logic lab=RN}
C {devices/lab_pin.sym} 1220 -180 0 1 {name=p20 sig_type=std_logic lab=SR}
C {devices/lab_pin.sym} 1300 -260 0 1 {name=p21 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -20 0 0 {name=SF
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -20 0 0 {name=p22 sig_type=std_logic lab=RDEN}
C {devices/lab_pin.sym} 900 -100 0 1 {name=p23 sig_type=std_logic lab=SF}
C {devices/lab_pin.sym} 900 60 0 0 {name=p24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -20 0 0 {name=SR
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 -20 0 0 {name=p25 sig_type=std_logic lab=RDEN}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=p26 sig_type=std_logic lab=SR}
C {devices/lab_pin.sym} 1220 60 0 0 {name=p27 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 1940 -500 0 0 {name=RREF
w=1u
l=3.5u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1940 -580 0 0 {name=p28 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1940 -420 0 0 {name=p29 sig_type=std_logic lab=RN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -260 0 0 {name=CF
l=5u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -260 0 0 {name=p30 sig_type=std_logic lab=FUSE}
C {devices/lab_pin.sym} 1700 -180 0 0 {name=p31 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -260 0 0 {name=CR
l=5u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1940 -260 0 0 {name=p32 sig_type=std_logic lab=RN}
C {devices/lab_pin.sym} 2020 -180 0 0 {name=p33 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -500 0 0 {name=D1P
l=1u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2540 -500 0 0 {name=p34 sig_type=std_logic lab=RDEN}
C {devices/lab_pin.sym} 2620 -420 0 1 {name=p35 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 2620 -580 0 0 {name=p36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -260 0 0 {name=D1N
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2540 -260 0 0 {name=p37 sig_type=std_logic lab=RDEN}
C {devices/lab_pin.sym} 2620 -340 0 1 {name=p38 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 2620 -180 0 0 {name=p39 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 20 0 0 {name=C1
l=4u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2540 20 0 0 {name=p40 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 2620 100 0 0 {name=p41 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2920 -500 0 0 {name=D2P
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2860 -500 0 0 {name=p42 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 2940 -420 0 1 {name=p43 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 2940 -580 0 0 {name=p44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2920 -260 0 0 {name=D2N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2860 -260 0 0 {name=p45 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 2940 -340 0 1 {name=p46 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 2940 -180 0 0 {name=p47 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3240 -500 0 0 {name=D3P
l=1u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3180 -500 0 0 {name=p48 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 3260 -420 0 1 {name=p49 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 3260 -580 0 0 {name=p50 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 -260 0 0 {name=D3N
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3180 -260 0 0 {name=p51 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 3260 -340 0 1 {name=p52 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 3260 -180 0 0 {name=p53 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3240 20 0 0 {name=C3
l=4u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3180 20 0 0 {name=p54 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 3260 100 0 0 {name=p55 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3560 -500 0 0 {name=D4P
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3500 -500 0 0 {name=p56 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 3580 -420 0 1 {name=p57 sig_type=std_logic lab=D4}
C {devices/lab_pin.sym} 3580 -580 0 0 {name=p58 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3560 -260 0 0 {name=D4N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3500 -260 0 0 {name=p59 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 3580 -340 0 1 {name=p60 sig_type=std_logic lab=D4}
C {devices/lab_pin.sym} 3580 -180 0 0 {name=p61 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3920 -500 0 0 {name=A1P
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3860 -500 0 0 {name=p62 sig_type=std_logic lab=RDEN}
C {devices/lab_pin.sym} 3940 -420 0 1 {name=p63 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 3940 -580 0 0 {name=p64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 4240 -500 0 0 {name=A2P
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4180 -500 0 0 {name=p65 sig_type=std_logic lab=D4}
C {devices/lab_pin.sym} 4260 -420 0 1 {name=p66 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 4260 -580 0 0 {name=p67 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3920 -260 0 0 {name=A1N
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3860 -260 0 0 {name=p68 sig_type=std_logic lab=RDEN}
C {devices/lab_pin.sym} 3940 -340 0 1 {name=p69 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 3940 -180 0 1 {name=p70 sig_type=std_logic lab=AX}
C {devices/lab_pin.sym} 4020 -260 0 1 {name=p71 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3920 -20 0 0 {name=A2N
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3860 -20 0 0 {name=p72 sig_type=std_logic lab=D4}
C {devices/lab_pin.sym} 3940 -100 0 1 {name=p73 sig_type=std_logic lab=AX}
C {devices/lab_pin.sym} 3940 60 0 0 {name=p74 sig_type=std_logic lab=AY}
C {devices/lab_pin.sym} 4030 60 0 1 {name=p200 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4560 -500 0 0 {name=A3P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4500 -500 0 0 {name=p75 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 4580 -420 0 1 {name=p76 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 4580 -580 0 0 {name=p77 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 4560 -260 0 0 {name=A3N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4500 -260 0 0 {name=p78 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 4580 -340 0 1 {name=p79 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 4580 -180 0 0 {name=p80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5620 220 0 0 {name=CT
l=0.5u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 5560 220 0 0 {name=p81 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 5640 140 0 1 {name=p82 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 5640 300 0 0 {name=p83 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5460 -20 0 0 {name=C1A
l=0.84u
w=4.06u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 5400 -20 0 0 {name=p84 sig_type=std_logic lab=FUSE}
C {devices/lab_pin.sym} 5480 -100 0 1 {name=p85 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 5480 60 0 1 {name=p86 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 5560 -20 0 1 {name=p87 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5780 -20 0 0 {name=C2A
l=0.84u
w=4.06u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 5720 -20 0 0 {name=p88 sig_type=std_logic lab=RN}
C {devices/lab_pin.sym} 5800 -100 0 1 {name=p89 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 5800 60 0 1 {name=p90 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 5880 -20 0 1 {name=p91 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5460 -260 0 0 {name=C3N
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 5400 -260 0 0 {name=p92 sig_type=std_logic lab=O2}
C {devices/lab_pin.sym} 5480 -340 0 1 {name=p93 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 5480 -180 0 1 {name=p94 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 5560 -260 0 1 {name=p95 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5780 -260 0 0 {name=C4N
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 5720 -260 0 0 {name=p96 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 5800 -340 0 1 {name=p97 sig_type=std_logic lab=O2}
C {devices/lab_pin.sym} 5800 -180 0 1 {name=p98 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 5880 -260 0 1 {name=p99 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5460 -500 0 0 {name=C5P
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 5400 -500 0 0 {name=p100 sig_type=std_logic lab=O2}
C {devices/lab_pin.sym} 5480 -420 0 1 {name=p101 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 5480 -580 0 0 {name=p102 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 5780 -500 0 0 {name=C6P
l=0.5u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 5720 -500 0 0 {name=p103 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 5800 -420 0 1 {name=p104 sig_type=std_logic lab=O2}
C {devices/lab_pin.sym} 5800 -580 0 0 {name=p105 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 5140 -500 0 0 {name=R1
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 5080 -500 0 0 {name=p106 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 5160 -420 0 1 {name=p107 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 5160 -580 0 0 {name=p108 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 6100 -500 0 0 {name=R2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 6040 -500 0 0 {name=p109 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 6120 -420 0 1 {name=p110 sig_type=std_logic lab=O2}
C {devices/lab_pin.sym} 6120 -580 0 0 {name=p111 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 5140 -260 0 0 {name=R3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 5080 -260 0 0 {name=p112 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 5160 -180 0 1 {name=p113 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 5160 -340 0 0 {name=p114 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 6100 -260 0 0 {name=R4
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 6040 -260 0 0 {name=p115 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} 6120 -180 0 1 {name=p116 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 6120 -340 0 0 {name=p117 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 6700 -500 0 0 {name=I1P
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 6640 -500 0 0 {name=p118 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 6720 -420 0 1 {name=p119 sig_type=std_logic lab=O1B}
C {devices/lab_pin.sym} 6720 -580 0 0 {name=p120 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 6700 -260 0 0 {name=I1N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 6640 -260 0 0 {name=p121 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 6720 -340 0 1 {name=p122 sig_type=std_logic lab=O1B}
C {devices/lab_pin.sym} 6720 -180 0 0 {name=p123 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 7020 -500 0 0 {name=I2P
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 6960 -500 0 0 {name=p124 sig_type=std_logic lab=O2}
C {devices/lab_pin.sym} 7040 -420 0 1 {name=p125 sig_type=std_logic lab=O2B}
C {devices/lab_pin.sym} 7040 -580 0 0 {name=p126 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 7020 -260 0 0 {name=I2N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 6960 -260 0 0 {name=p127 sig_type=std_logic lab=O2}
C {devices/lab_pin.sym} 7040 -340 0 1 {name=p128 sig_type=std_logic lab=O2B}
C {devices/lab_pin.sym} 7040 -180 0 0 {name=p129 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 7340 -500 0 0 {name=Q1P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 7280 -500 0 0 {name=p130 sig_type=std_logic lab=O1B}
C {devices/lab_pin.sym} 7360 -420 0 1 {name=p131 sig_type=std_logic lab=QA}
C {devices/lab_pin.sym} 7360 -580 0 0 {name=p132 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 7340 -260 0 0 {name=Q2P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 7280 -260 0 0 {name=p133 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 7360 -180 0 1 {name=p134 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 7360 -340 0 1 {name=p135 sig_type=std_logic lab=QA}
C {devices/lab_pin.sym} 7440 -260 0 1 {name=p136 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 7340 20 0 0 {name=Q1N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 7280 20 0 0 {name=p137 sig_type=std_logic lab=O1B}
C {devices/lab_pin.sym} 7360 -60 0 1 {name=p138 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 7360 100 0 0 {name=p139 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 7660 20 0 0 {name=Q2N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 7600 20 0 0 {name=p140 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 7680 -60 0 1 {name=p141 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 7680 100 0 0 {name=p142 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 7980 -500 0 0 {name=B1P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 7920 -500 0 0 {name=p143 sig_type=std_logic lab=O2B}
C {devices/lab_pin.sym} 8000 -420 0 1 {name=p144 sig_type=std_logic lab=BA}
C {devices/lab_pin.sym} 8000 -580 0 0 {name=p145 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 7980 -260 0 0 {name=B2P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 7920 -260 0 0 {name=p146 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 8000 -180 0 1 {name=p147 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 8000 -340 0 1 {name=p148 sig_type=std_logic lab=BA}
C {devices/lab_pin.sym} 8080 -260 0 1 {name=p149 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 7980 20 0 0 {name=B1N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 7920 20 0 0 {name=p150 sig_type=std_logic lab=O2B}
C {devices/lab_pin.sym} 8000 -60 0 1 {name=p151 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 8000 100 0 0 {name=p152 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 8300 20 0 0 {name=B2N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 8240 20 0 0 {name=p153 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 8320 -60 0 1 {name=p154 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 8320 100 0 0 {name=p155 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4240 -260 0 0 {name=A4P
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 4180 -260 0 0 {name=p201 sig_type=std_logic lab=LT}
C {devices/lab_pin.sym} 4260 -340 0 1 {name=p202 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4260 -180 0 0 {name=p203 sig_type=std_logic lab=CLKB}
C {devices/lab_pin.sym} 4340 -260 0 1 {name=p204 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3920 220 0 0 {name=A4N
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3860 220 0 0 {name=p205 sig_type=std_logic lab=LT}
C {devices/lab_pin.sym} 3940 140 0 1 {name=p206 sig_type=std_logic lab=AY}
C {devices/lab_pin.sym} 3940 300 0 0 {name=p207 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4020 220 0 1 {name=p208 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 7340 260 0 0 {name=Q3N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 7280 260 0 0 {name=p209 sig_type=std_logic lab=CLR}
C {devices/lab_pin.sym} 7360 180 0 1 {name=p210 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 7360 340 0 0 {name=p211 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 7440 260 0 1 {name=p212 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 7980 260 0 0 {name=B3N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 7920 260 0 0 {name=p213 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 8000 180 0 1 {name=p214 sig_type=std_logic lab=QN}
C {devices/lab_pin.sym} 8000 340 0 0 {name=p215 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 8080 260 0 1 {name=p216 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 8900 20 0 0 {name=YN
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 8840 20 0 0 {name=p217 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 8920 -60 0 1 {name=p218 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 8920 100 0 0 {name=p219 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 9000 20 0 1 {name=p220 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 8900 -500 0 0 {name=YP
l=25u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 8840 -500 0 0 {name=p221 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 8920 -580 0 1 {name=p222 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 8920 -420 0 0 {name=p223 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 9000 -500 0 1 {name=p224 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 8900 260 0 0 {name=YC
l=5u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 8840 260 0 0 {name=p285 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 8920 180 0 1 {name=p286 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 8920 340 0 0 {name=p287 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 9000 260 0 1 {name=p288 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 8900 -260 0 0 {name=YH
l=7u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 8840 -260 0 0 {name=p225 sig_type=std_logic lab=RDY}
C {devices/lab_pin.sym} 8920 -340 0 1 {name=p226 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 8920 -180 0 0 {name=p227 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 9000 -260 0 1 {name=p228 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 9220 -500 0 0 {name=Y1P
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 9160 -500 0 0 {name=p229 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 9240 -580 0 1 {name=p230 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 9240 -420 0 0 {name=p231 sig_type=std_logic lab=RDY}
C {devices/lab_pin.sym} 9320 -500 0 1 {name=p232 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 9220 -260 0 0 {name=Y1N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 9160 -260 0 0 {name=p233 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 9240 -340 0 1 {name=p234 sig_type=std_logic lab=RDY}
C {devices/lab_pin.sym} 9240 -180 0 0 {name=p235 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 9320 -260 0 1 {name=p236 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 9540 -500 0 0 {name=Y2P
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 9480 -500 0 0 {name=p237 sig_type=std_logic lab=RDEN}
C {devices/lab_pin.sym} 9560 -580 0 1 {name=p238 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 9560 -420 0 0 {name=p239 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 9640 -500 0 1 {name=p240 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 9540 -260 0 0 {name=Y2N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 9480 -260 0 0 {name=p241 sig_type=std_logic lab=RDEN}
C {devices/lab_pin.sym} 9560 -340 0 1 {name=p242 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 9560 -180 0 0 {name=p243 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 9640 -260 0 1 {name=p244 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 9860 -500 0 0 {name=Y3P
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 9800 -500 0 0 {name=p245 sig_type=std_logic lab=RDEN}
C {devices/lab_pin.sym} 9880 -580 0 1 {name=p246 sig_type=std_logic lab=RDY}
C {devices/lab_pin.sym} 9880 -420 0 0 {name=p247 sig_type=std_logic lab=LT}
C {devices/lab_pin.sym} 9960 -500 0 1 {name=p248 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 9860 -260 0 0 {name=Y3N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 9800 -260 0 0 {name=p249 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 9880 -340 0 1 {name=p250 sig_type=std_logic lab=LT}
C {devices/lab_pin.sym} 9880 -180 0 0 {name=p251 sig_type=std_logic lab=RDY}
C {devices/lab_pin.sym} 9960 -260 0 1 {name=p252 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 10180 -500 0 0 {name=Y4P
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 10120 -500 0 0 {name=p253 sig_type=std_logic lab=LT}
C {devices/lab_pin.sym} 10200 -580 0 1 {name=p254 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 10200 -420 0 0 {name=p255 sig_type=std_logic lab=CLR}
C {devices/lab_pin.sym} 10280 -500 0 1 {name=p256 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 10180 -260 0 0 {name=Y4N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 10120 -260 0 0 {name=p257 sig_type=std_logic lab=LT}
C {devices/lab_pin.sym} 10200 -340 0 1 {name=p258 sig_type=std_logic lab=CLR}
C {devices/lab_pin.sym} 10200 -180 0 0 {name=p259 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 10280 -260 0 1 {name=p260 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 10500 -500 0 0 {name=Y5P
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 10440 -500 0 0 {name=p261 sig_type=std_logic lab=CLR}
C {devices/lab_pin.sym} 10520 -580 0 1 {name=p262 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 10520 -420 0 0 {name=p263 sig_type=std_logic lab=KP}
C {devices/lab_pin.sym} 10600 -500 0 1 {name=p264 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 10500 -260 0 0 {name=Y6P
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 10440 -260 0 0 {name=p265 sig_type=std_logic lab=ENB}
C {devices/lab_pin.sym} 10520 -340 0 1 {name=p266 sig_type=std_logic lab=KP}
C {devices/lab_pin.sym} 10520 -180 0 0 {name=p267 sig_type=std_logic lab=LT}
C {devices/lab_pin.sym} 10600 -260 0 1 {name=p268 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 10500 20 0 0 {name=Y6N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 10440 20 0 0 {name=p269 sig_type=std_logic lab=RDEN}
C {devices/lab_pin.sym} 10520 -60 0 1 {name=p270 sig_type=std_logic lab=LT}
C {devices/lab_pin.sym} 10520 100 0 0 {name=p271 sig_type=std_logic lab=KN}
C {devices/lab_pin.sym} 10600 20 0 1 {name=p272 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 10500 260 0 0 {name=Y5N
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 10440 260 0 0 {name=p273 sig_type=std_logic lab=CLR}
C {devices/lab_pin.sym} 10520 180 0 1 {name=p274 sig_type=std_logic lab=KN}
C {devices/lab_pin.sym} 10520 340 0 0 {name=p275 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 10600 260 0 1 {name=p276 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 10820 -500 0 0 {name=Y7P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 10760 -500 0 0 {name=p277 sig_type=std_logic lab=CLR}
C {devices/lab_pin.sym} 10840 -580 0 1 {name=p278 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 10840 -420 0 0 {name=p279 sig_type=std_logic lab=READY}
C {devices/lab_pin.sym} 10920 -500 0 1 {name=p280 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 10820 -260 0 0 {name=Y7N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 10760 -260 0 0 {name=p281 sig_type=std_logic lab=CLR}
C {devices/lab_pin.sym} 10840 -340 0 1 {name=p282 sig_type=std_logic lab=READY}
C {devices/lab_pin.sym} 10840 -180 0 0 {name=p283 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 10920 -260 0 1 {name=p284 sig_type=std_logic lab=VSS}
