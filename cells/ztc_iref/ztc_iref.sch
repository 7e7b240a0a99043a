v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ports} -560 -660 0 0 0.4 0.4 {}
T {PMOS mirror} -40 -660 0 0 0.4 0.4 {}
T {ZTC device} 110 -330 0 0 0.3 0.3 {}
T {OTA} 1240 -660 0 0 0.4 0.4 {}
T {Start-up} 1900 -660 0 0 0.4 0.4 {}
T {Resistor string} 2520 -660 0 0 0.4 0.4 {}
T {Trim section} 3300 -660 0 0 0.4 0.4 {}
N 20 -580 20 -530 {}
N 20 -500 110 -500 {}
N 110 -580 110 -500 {}
N -60 -500 -20 -500 {}
N 20 -470 20 -420 {}
N 320 -580 320 -530 {}
N 320 -500 410 -500 {}
N 410 -580 410 -500 {}
N 240 -500 280 -500 {}
N 620 -580 620 -530 {}
N 620 -500 710 -500 {}
N 710 -580 710 -500 {}
N 540 -500 580 -500 {}
N 620 -470 620 -420 {}
N 920 -580 920 -530 {}
N 920 -500 1010 -500 {}
N 1010 -580 1010 -500 {}
N 840 -500 880 -500 {}
N 920 -470 920 -420 {}
N 920 -580 1010 -580 {}
N 320 -470 320 -360 {}
N 320 -360 320 -330 {}
N 280 -360 280 -300 {}
N 280 -360 320 -360 {}
N 320 -270 320 -220 {}
N 320 -220 410 -220 {}
N 320 -300 410 -300 {}
N 410 -300 410 -220 {}
N 1320 -580 1320 -530 {}
N 1320 -500 1410 -500 {}
N 1410 -580 1410 -500 {}
N 1620 -580 1620 -530 {}
N 1620 -500 1710 -500 {}
N 1710 -580 1710 -500 {}
N 1620 -580 1710 -580 {}
N 1280 -500 1280 -440 {}
N 1280 -440 1320 -440 {}
N 1320 -440 1320 -330 {}
N 1540 -500 1580 -500 {}
N 1620 -470 1620 -330 {}
N 1240 -300 1280 -300 {}
N 1540 -300 1580 -300 {}
N 1320 -300 1400 -300 {}
N 1620 -300 1700 -300 {}
N 1320 -270 1320 -220 {}
N 1460 -220 1620 -220 {}
N 1620 -270 1620 -220 {}
N 1460 -220 1460 -160 {}
N 1180 -190 1180 -130 {}
N 1180 -190 1220 -190 {}
N 1220 -190 1220 -160 {}
N 1380 -130 1420 -130 {}
N 1220 -100 1220 -40 {}
N 1220 -130 1310 -130 {}
N 1310 -130 1310 -40 {}
N 1460 -100 1460 -40 {}
N 1460 -130 1550 -130 {}
N 1550 -130 1550 -40 {}
N 1460 -40 1550 -40 {}
N 2020 -580 2020 -530 {}
N 2020 -500 2110 -500 {}
N 2110 -580 2110 -500 {}
N 2020 -580 2110 -580 {}
N 1940 -500 1980 -500 {}
N 1940 -500 1940 -400 {}
N 1940 -300 1980 -300 {}
N 1940 -400 1940 -300 {}
N 1900 -400 1940 -400 {}
N 2020 -470 2020 -400 {}
N 2020 -400 2020 -330 {}
N 2020 -400 2230 -400 {}
N 2270 -480 2270 -430 {}
N 2020 -270 2020 -220 {}
N 2020 -300 2110 -300 {}
N 2110 -300 2110 -220 {}
N 2270 -400 2360 -400 {}
N 2360 -400 2360 -220 {}
N 2270 -220 2360 -220 {}
N 2600 -570 2600 -530 {}
N 2600 -470 2600 -410 {}
N 2600 -350 2600 -290 {}
N 2600 -230 2600 -170 {}
N 2600 -110 2600 -50 {}
N 2600 10 2600 50 {}
N 3470 -500 3510 -500 {}
N 3350 -500 3430 -500 {}
N 3470 -340 3510 -340 {}
N 3350 -340 3430 -340 {}
N 3470 -180 3510 -180 {}
N 3350 -180 3430 -180 {}
N 3470 -20 3510 -20 {}
N 3350 -20 3430 -20 {}
N 3470 140 3510 140 {}
N 3350 140 3430 140 {}
N 3700 -550 3700 -530 {}
N 3700 -590 3700 -550 {}
N 3430 -550 3700 -550 {}
N 3430 -550 3430 -530 {}
N 3700 -470 3700 -390 {}
N 3700 -390 3700 -370 {}
N 3430 -390 3700 -390 {}
N 3430 -470 3430 -390 {}
N 3430 -390 3430 -370 {}
N 3700 -310 3700 -230 {}
N 3700 -230 3700 -210 {}
N 3430 -230 3700 -230 {}
N 3430 -310 3430 -230 {}
N 3430 -230 3430 -210 {}
N 3700 -150 3700 -70 {}
N 3700 -70 3700 -50 {}
N 3430 -70 3700 -70 {}
N 3430 -150 3430 -70 {}
N 3430 -70 3430 -50 {}
N 3700 10 3700 90 {}
N 3700 90 3700 110 {}
N 3430 90 3700 90 {}
N 3430 10 3430 90 {}
N 3430 90 3430 110 {}
N 3700 170 3700 270 {}
N 3700 330 3700 380 {}
N 3430 380 3700 380 {}
N 3430 170 3430 380 {}
N -40 -580 20 -580 {}
N 20 -580 110 -580 {}
N 110 -580 320 -580 {}
N 320 -580 410 -580 {}
N 410 -580 620 -580 {}
N 620 -580 710 -580 {}
N 710 -580 920 -580 {}
N 1240 -580 1320 -580 {}
N 1320 -580 1410 -580 {}
N 1410 -580 1620 -580 {}
N 1320 -470 1320 -440 {}
N 1320 -220 1460 -220 {}
N 1220 -210 1220 -190 {}
N 1180 -40 1220 -40 {}
N 1220 -40 1310 -40 {}
N 1310 -40 1460 -40 {}
N 1960 -580 2020 -580 {}
N 2000 -220 2020 -220 {}
N 2020 -220 2110 -220 {}
N 2110 -220 2270 -220 {}
C {devices/ipin.sym} -440 -560 0 0 {name=p1 lab=TRIM[4:0]}
C {devices/iopin.sym} -520 -500 0 0 {name=p2 lab=VDD}
C {devices/iopin.sym} -520 -440 0 0 {name=p3 lab=VSS}
C {devices/opin.sym} -520 -380 0 0 {name=p4 lab=IOUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=M1
l=10u
w=10u
ng=1
m=5
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -60 -500 0 0 {name=p5 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 20 -420 0 1 {name=p6 sig_type=std_logic lab=VR}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -500 0 0 {name=M2
l=10u
w=10u
ng=1
m=5
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 240 -500 0 0 {name=p7 sig_type=std_logic lab=PG}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -500 0 0 {name=M3
l=10u
w=10u
ng=1
m=5
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -500 0 0 {name=p8 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 620 -420 0 1 {name=p9 sig_type=std_logic lab=IOUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -500 0 0 {name=M4
l=10u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 840 -500 0 0 {name=p10 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 920 -420 0 1 {name=p11 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} -40 -580 0 0 {name=p12 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=MZ
l=4u
w=2.1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -400 0 1 {name=p13 sig_type=std_logic lab=VGB}
C {devices/lab_pin.sym} 320 -220 0 0 {name=p14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -500 0 0 {name=LA
l=10u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -500 0 0 {name=LB
l=10u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -300 0 0 {name=MA
l=4u
w=2u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -300 0 0 {name=MB
l=4u
w=2u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -130 0 0 {name=MT
l=4u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -130 0 0 {name=MN
l=4u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1240 -580 0 0 {name=p15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 -400 0 1 {name=p16 sig_type=std_logic lab=ND}
C {devices/lab_pin.sym} 1540 -500 0 0 {name=p17 sig_type=std_logic lab=ND}
C {devices/lab_pin.sym} 1620 -400 0 1 {name=p18 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1240 -300 0 0 {name=p19 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 1540 -300 0 0 {name=p20 sig_type=std_logic lab=VGB}
C {devices/lab_pin.sym} 1400 -300 0 1 {name=p21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 -300 0 1 {name=p22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 -220 0 1 {name=p23 sig_type=std_logic lab=NT}
C {devices/lab_pin.sym} 1220 -210 0 0 {name=p24 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1380 -130 0 0 {name=p25 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1180 -40 0 0 {name=p26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -500 0 0 {name=SP
l=10u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -300 0 0 {name=SN
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 -400 0 0 {name=SK
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1960 -580 0 0 {name=p27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1900 -400 0 0 {name=p28 sig_type=std_logic lab=VGB}
C {devices/lab_wire.sym} 2130 -400 0 0 {name=p29 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 2270 -480 0 1 {name=p30 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 2270 -370 0 1 {name=p80 sig_type=std_logic lab=VGB}
C {devices/lab_pin.sym} 2000 -220 0 0 {name=p31 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 2600 -500 0 0 {name=RH
w=0.5u
l=1.76u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2600 -570 0 0 {name=p32 sig_type=std_logic lab=VR}
C {sg13g2_pr/rppd.sym} 2600 -380 0 0 {name=RP1
w=0.5u
l=27.4u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2600 -440 0 0 {name=p33 sig_type=std_logic lab=RA}
C {sg13g2_pr/rppd.sym} 2600 -260 0 0 {name=RP2
w=0.5u
l=27.4u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2600 -320 0 0 {name=p34 sig_type=std_logic lab=RB}
C {sg13g2_pr/rppd.sym} 2600 -140 0 0 {name=RP3
w=0.5u
l=27.4u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2600 -200 0 0 {name=p35 sig_type=std_logic lab=RC}
C {sg13g2_pr/rppd.sym} 2600 -20 0 0 {name=RP4
w=0.5u
l=27.4u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2600 -80 0 0 {name=p36 sig_type=std_logic lab=RD}
C {devices/lab_pin.sym} 2600 50 0 0 {name=p37 sig_type=std_logic lab=R5}
C {sg13g2_pr/rppd.sym} 3700 -500 0 0 {name=R0
w=0.5u
l=3.19u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 3700 -340 0 0 {name=R1
w=0.5u
l=6.65u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 3700 -180 0 0 {name=R2
w=0.5u
l=13.58u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 3700 -20 0 0 {name=R3
w=0.5u
l=27.4u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 3700 140 0 0 {name=R4A
w=0.5u
l=27.4u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 3700 300 0 0 {name=R4B
w=0.5u
l=27.4u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} 3450 -500 0 1 {name=S0
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3510 -500 0 1 {name=p38 sig_type=std_logic lab=TRIM[0]}
C {devices/lab_pin.sym} 3350 -500 0 0 {name=p39 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3450 -340 0 1 {name=S1
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3510 -340 0 1 {name=p40 sig_type=std_logic lab=TRIM[1]}
C {devices/lab_pin.sym} 3350 -340 0 0 {name=p41 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3450 -180 0 1 {name=S2
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3510 -180 0 1 {name=p42 sig_type=std_logic lab=TRIM[2]}
C {devices/lab_pin.sym} 3350 -180 0 0 {name=p43 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3450 -20 0 1 {name=S3
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3510 -20 0 1 {name=p44 sig_type=std_logic lab=TRIM[3]}
C {devices/lab_pin.sym} 3350 -20 0 0 {name=p45 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3450 140 0 1 {name=S4
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3510 140 0 1 {name=p46 sig_type=std_logic lab=TRIM[4]}
C {devices/lab_pin.sym} 3350 140 0 0 {name=p47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3700 -590 0 1 {name=p48 sig_type=std_logic lab=R5}
C {devices/lab_pin.sym} 3700 -430 0 1 {name=p49 sig_type=std_logic lab=R4}
C {devices/lab_pin.sym} 3700 -270 0 1 {name=p50 sig_type=std_logic lab=R3}
C {devices/lab_pin.sym} 3700 -110 0 1 {name=p51 sig_type=std_logic lab=R2}
C {devices/lab_pin.sym} 3700 50 0 1 {name=p52 sig_type=std_logic lab=R1}
C {devices/lab_pin.sym} 3700 210 0 1 {name=p53 sig_type=std_logic lab=R0}
C {devices/lab_pin.sym} 3700 380 0 1 {name=p54 sig_type=std_logic lab=VSS}
