v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -600 -720 4490 -720 {}
L 4 4490 -720 4490 2830 {}
L 4 4490 2830 -600 2830 {}
L 4 -600 2830 -600 -720 {}
T {Ports} -560 -660 0 0 0.4 0.4 {}
T {Bias generator} -40 -660 0 0 0.4 0.4 {}
T {Trim string} 0 1040 0 0 0.4 0.4 {}
T {Fixed, 5 units} 0 1100 0 0 0.3 0.3 {}
T {TRIM[4], 16 units} 560 1100 0 0 0.3 0.3 {}
T {TRIM[3], 8 units} 1680 1100 0 0 0.3 0.3 {}
T {TRIM[2], 4 units} 2240 1100 0 0 0.3 0.3 {}
T {TRIM[1], 2 units} 2800 1100 0 0 0.3 0.3 {}
T {TRIM[0], 1 unit} 3360 1100 0 0 0.3 0.3 {}
T {Start-up} 1460 -660 0 0 0.4 0.4 {}
T {Tail bias} 2260 -660 0 0 0.4 0.4 {}
T {Transconductor 1} 10 190 0 0 0.4 0.4 {}
T {Transconductor 2} 810 190 0 0 0.4 0.4 {}
T {Capacitors} 1760 190 0 0 0.4 0.4 {}
N 20 -530 20 -560 {}
N 20 -470 20 -440 {}
N -20 -500 -50 -500 {}
N 20 -500 90 -500 {}
N 300 -530 300 -560 {}
N 300 -470 300 -440 {}
N 260 -500 230 -500 {}
N 300 -500 370 -500 {}
N 20 -330 20 -360 {}
N 20 -270 20 -240 {}
N -20 -300 -50 -300 {}
N 20 -300 90 -300 {}
N 300 -330 300 -360 {}
N 300 -270 300 -240 {}
N 260 -300 230 -300 {}
N 300 -300 370 -300 {}
N 580 -330 580 -360 {}
N 580 -270 580 -240 {}
N 540 -300 510 -300 {}
N 580 -300 650 -300 {}
N 860 -330 860 -360 {}
N 860 -270 860 -240 {}
N 820 -300 790 -300 {}
N 860 -300 930 -300 {}
N 1140 -330 1140 -360 {}
N 1140 -270 1140 -240 {}
N 1100 -300 1070 -300 {}
N 1140 -300 1210 -300 {}
N 300 -90 300 -120 {}
N 300 -30 300 0 {}
N 260 -60 230 -60 {}
N 300 -60 370 -60 {}
N 580 -90 580 -120 {}
N 580 -30 580 0 {}
N 540 -60 510 -60 {}
N 580 -60 650 -60 {}
N 860 -90 860 -120 {}
N 860 -30 860 0 {}
N 820 -60 790 -60 {}
N 860 -60 930 -60 {}
N 1140 -90 1140 -120 {}
N 1140 -30 1140 0 {}
N 1100 -60 1070 -60 {}
N 1140 -60 1210 -60 {}
N 40 1170 40 1150 {}
N 40 1230 40 1250 {}
N 40 1250 40 1270 {}
N 40 1250 10 1250 {}
N 40 1330 40 1350 {}
N 40 1350 40 1370 {}
N 40 1350 10 1350 {}
N 40 1430 40 1450 {}
N 40 1450 40 1470 {}
N 40 1450 10 1450 {}
N 40 1530 40 1550 {}
N 40 1550 40 1570 {}
N 40 1550 10 1550 {}
N 40 1630 40 1650 {}
N 40 1650 40 1670 {}
N 40 1650 10 1650 {}
N 40 1730 40 1750 {}
N 40 1750 40 1770 {}
N 40 1750 10 1750 {}
N 40 1830 40 1850 {}
N 40 1850 40 1870 {}
N 40 1850 10 1850 {}
N 40 1930 40 1950 {}
N 40 1950 40 1970 {}
N 40 1950 10 1950 {}
N 40 2030 40 2050 {}
N 40 2050 40 2070 {}
N 40 2050 10 2050 {}
N 40 2130 40 2150 {}
N 600 1170 600 1150 {}
N 600 1230 600 1250 {}
N 600 1250 600 1270 {}
N 600 1250 570 1250 {}
N 600 1330 600 1350 {}
N 600 1350 600 1370 {}
N 600 1350 570 1350 {}
N 600 1430 600 1450 {}
N 600 1450 600 1470 {}
N 600 1450 570 1450 {}
N 600 1530 600 1550 {}
N 600 1550 600 1570 {}
N 600 1550 570 1550 {}
N 600 1630 600 1650 {}
N 600 1650 600 1670 {}
N 600 1650 570 1650 {}
N 600 1730 600 1750 {}
N 600 1750 600 1770 {}
N 600 1750 570 1750 {}
N 600 1830 600 1850 {}
N 600 1850 600 1870 {}
N 600 1850 570 1850 {}
N 600 1930 600 1950 {}
N 600 1950 600 1970 {}
N 600 1950 570 1950 {}
N 600 2030 600 2050 {}
N 600 2050 600 2070 {}
N 600 2050 570 2050 {}
N 600 2130 600 2150 {}
N 600 2150 600 2170 {}
N 600 2150 570 2150 {}
N 600 2230 600 2250 {}
N 600 2250 600 2270 {}
N 600 2250 570 2250 {}
N 600 2330 600 2350 {}
N 600 2350 600 2370 {}
N 600 2350 570 2350 {}
N 600 2430 600 2450 {}
N 600 2450 600 2470 {}
N 600 2450 570 2450 {}
N 600 2530 600 2550 {}
N 600 2550 600 2570 {}
N 600 2550 570 2550 {}
N 600 2630 600 2650 {}
N 600 2650 600 2670 {}
N 600 2650 570 2650 {}
N 600 2730 600 2750 {}
N 920 1230 920 1200 {}
N 920 1290 920 1320 {}
N 880 1260 850 1260 {}
N 920 1260 990 1260 {}
N 1160 1170 1160 1150 {}
N 1160 1230 1160 1250 {}
N 1160 1250 1160 1270 {}
N 1160 1250 1130 1250 {}
N 1160 1330 1160 1350 {}
N 1160 1350 1160 1370 {}
N 1160 1350 1130 1350 {}
N 1160 1430 1160 1450 {}
N 1160 1450 1160 1470 {}
N 1160 1450 1130 1450 {}
N 1160 1530 1160 1550 {}
N 1160 1550 1160 1570 {}
N 1160 1550 1130 1550 {}
N 1160 1630 1160 1650 {}
N 1160 1650 1160 1670 {}
N 1160 1650 1130 1650 {}
N 1160 1730 1160 1750 {}
N 1160 1750 1160 1770 {}
N 1160 1750 1130 1750 {}
N 1160 1830 1160 1850 {}
N 1160 1850 1160 1870 {}
N 1160 1850 1130 1850 {}
N 1160 1930 1160 1950 {}
N 1160 1950 1160 1970 {}
N 1160 1950 1130 1950 {}
N 1160 2030 1160 2050 {}
N 1160 2050 1160 2070 {}
N 1160 2050 1130 2050 {}
N 1160 2130 1160 2150 {}
N 1160 2150 1160 2170 {}
N 1160 2150 1130 2150 {}
N 1160 2230 1160 2250 {}
N 1160 2250 1160 2270 {}
N 1160 2250 1130 2250 {}
N 1160 2330 1160 2350 {}
N 1160 2350 1160 2370 {}
N 1160 2350 1130 2350 {}
N 1160 2430 1160 2450 {}
N 1160 2450 1160 2470 {}
N 1160 2450 1130 2450 {}
N 1160 2530 1160 2550 {}
N 1160 2550 1160 2570 {}
N 1160 2550 1130 2550 {}
N 1160 2630 1160 2650 {}
N 1160 2650 1160 2670 {}
N 1160 2650 1130 2650 {}
N 1160 2730 1160 2750 {}
N 1720 1170 1720 1150 {}
N 1720 1230 1720 1250 {}
N 1720 1250 1720 1270 {}
N 1720 1250 1690 1250 {}
N 1720 1330 1720 1350 {}
N 1720 1350 1720 1370 {}
N 1720 1350 1690 1350 {}
N 1720 1430 1720 1450 {}
N 1720 1450 1720 1470 {}
N 1720 1450 1690 1450 {}
N 1720 1530 1720 1550 {}
N 1720 1550 1720 1570 {}
N 1720 1550 1690 1550 {}
N 1720 1630 1720 1650 {}
N 1720 1650 1720 1670 {}
N 1720 1650 1690 1650 {}
N 1720 1730 1720 1750 {}
N 1720 1750 1720 1770 {}
N 1720 1750 1690 1750 {}
N 1720 1830 1720 1850 {}
N 1720 1850 1720 1870 {}
N 1720 1850 1690 1850 {}
N 1720 1930 1720 1950 {}
N 1720 1950 1720 1970 {}
N 1720 1950 1690 1950 {}
N 1720 2030 1720 2050 {}
N 1720 2050 1720 2070 {}
N 1720 2050 1690 2050 {}
N 1720 2130 1720 2150 {}
N 1720 2150 1720 2170 {}
N 1720 2150 1690 2150 {}
N 1720 2230 1720 2250 {}
N 1720 2250 1720 2270 {}
N 1720 2250 1690 2250 {}
N 1720 2330 1720 2350 {}
N 1720 2350 1720 2370 {}
N 1720 2350 1690 2350 {}
N 1720 2430 1720 2450 {}
N 1720 2450 1720 2470 {}
N 1720 2450 1690 2450 {}
N 1720 2530 1720 2550 {}
N 1720 2550 1720 2570 {}
N 1720 2550 1690 2550 {}
N 1720 2630 1720 2650 {}
N 1720 2650 1720 2670 {}
N 1720 2650 1690 2650 {}
N 1720 2730 1720 2750 {}
N 2040 1230 2040 1200 {}
N 2040 1290 2040 1320 {}
N 2000 1260 1970 1260 {}
N 2040 1260 2110 1260 {}
N 2280 1170 2280 1150 {}
N 2280 1230 2280 1250 {}
N 2280 1250 2280 1270 {}
N 2280 1250 2250 1250 {}
N 2280 1330 2280 1350 {}
N 2280 1350 2280 1370 {}
N 2280 1350 2250 1350 {}
N 2280 1430 2280 1450 {}
N 2280 1450 2280 1470 {}
N 2280 1450 2250 1450 {}
N 2280 1530 2280 1550 {}
N 2280 1550 2280 1570 {}
N 2280 1550 2250 1550 {}
N 2280 1630 2280 1650 {}
N 2280 1650 2280 1670 {}
N 2280 1650 2250 1650 {}
N 2280 1730 2280 1750 {}
N 2280 1750 2280 1770 {}
N 2280 1750 2250 1750 {}
N 2280 1830 2280 1850 {}
N 2280 1850 2280 1870 {}
N 2280 1850 2250 1850 {}
N 2280 1930 2280 1950 {}
N 2600 1230 2600 1200 {}
N 2600 1290 2600 1320 {}
N 2560 1260 2530 1260 {}
N 2600 1260 2670 1260 {}
N 2840 1170 2840 1150 {}
N 2840 1230 2840 1250 {}
N 2840 1250 2840 1270 {}
N 2840 1250 2810 1250 {}
N 2840 1330 2840 1350 {}
N 2840 1350 2840 1370 {}
N 2840 1350 2810 1350 {}
N 2840 1430 2840 1450 {}
N 2840 1450 2840 1470 {}
N 2840 1450 2810 1450 {}
N 2840 1530 2840 1550 {}
N 3160 1230 3160 1200 {}
N 3160 1290 3160 1320 {}
N 3120 1260 3090 1260 {}
N 3160 1260 3230 1260 {}
N 3400 1170 3400 1150 {}
N 3400 1230 3400 1250 {}
N 3400 1250 3400 1270 {}
N 3400 1250 3370 1250 {}
N 3400 1330 3400 1350 {}
N 3720 1230 3720 1200 {}
N 3720 1290 3720 1320 {}
N 3680 1260 3650 1260 {}
N 3720 1260 3790 1260 {}
N 1520 -530 1520 -560 {}
N 1520 -470 1520 -440 {}
N 1480 -500 1450 -500 {}
N 1520 -500 1590 -500 {}
N 1520 -330 1520 -360 {}
N 1520 -270 1520 -240 {}
N 1480 -300 1450 -300 {}
N 1520 -300 1590 -300 {}
N 1800 -330 1800 -360 {}
N 1800 -270 1800 -240 {}
N 1760 -300 1730 -300 {}
N 1800 -300 1870 -300 {}
N 1800 -530 1800 -560 {}
N 1800 -470 1800 -440 {}
N 1760 -500 1730 -500 {}
N 1800 -500 1870 -500 {}
N 2320 -530 2320 -560 {}
N 2320 -470 2320 -440 {}
N 2280 -500 2250 -500 {}
N 2320 -500 2390 -500 {}
N 2600 -530 2600 -560 {}
N 2600 -470 2600 -440 {}
N 2560 -500 2530 -500 {}
N 2600 -500 2670 -500 {}
N 2880 -530 2880 -560 {}
N 2880 -470 2880 -440 {}
N 2840 -500 2810 -500 {}
N 2880 -500 2950 -500 {}
N 3160 -530 3160 -560 {}
N 3160 -470 3160 -440 {}
N 3120 -500 3090 -500 {}
N 3160 -500 3230 -500 {}
N 2320 -330 2320 -360 {}
N 2320 -270 2320 -240 {}
N 2280 -300 2250 -300 {}
N 2320 -300 2390 -300 {}
N 2600 -330 2600 -360 {}
N 2600 -270 2600 -240 {}
N 2560 -300 2530 -300 {}
N 2600 -300 2670 -300 {}
N 2880 -330 2880 -360 {}
N 2880 -270 2880 -240 {}
N 2840 -300 2810 -300 {}
N 2880 -300 2950 -300 {}
N 3160 -330 3160 -360 {}
N 3160 -270 3160 -240 {}
N 3120 -300 3090 -300 {}
N 3160 -300 3230 -300 {}
N 3440 -330 3440 -360 {}
N 3440 -270 3440 -240 {}
N 3400 -300 3370 -300 {}
N 3440 -300 3510 -300 {}
N 2600 -90 2600 -120 {}
N 2600 -30 2600 0 {}
N 2560 -60 2530 -60 {}
N 2600 -60 2670 -60 {}
N 2880 -90 2880 -120 {}
N 2880 -30 2880 0 {}
N 2840 -60 2810 -60 {}
N 2880 -60 2950 -60 {}
N 3160 -90 3160 -120 {}
N 3160 -30 3160 0 {}
N 3120 -60 3090 -60 {}
N 3160 -60 3230 -60 {}
N 3440 -90 3440 -120 {}
N 3440 -30 3440 0 {}
N 3400 -60 3370 -60 {}
N 3440 -60 3510 -60 {}
N 120 380 120 430 {}
N 120 430 120 520 {}
N 120 320 120 290 {}
N 120 350 190 350 {}
N 420 380 420 430 {}
N 420 430 420 520 {}
N 420 320 420 290 {}
N 420 350 490 350 {}
N 80 550 50 550 {}
N 120 550 190 550 {}
N 120 580 120 630 {}
N 380 550 350 550 {}
N 420 550 490 550 {}
N 420 580 420 630 {}
N 120 290 420 290 {}
N 80 350 80 430 {}
N 80 430 120 430 {}
N 80 430 50 430 {}
N 380 350 350 350 {}
N 420 430 480 430 {}
N 120 630 270 630 {}
N 270 630 420 630 {}
N 270 630 270 670 {}
N 920 380 920 430 {}
N 920 430 920 520 {}
N 920 320 920 290 {}
N 920 350 990 350 {}
N 1220 380 1220 430 {}
N 1220 430 1220 520 {}
N 1220 320 1220 290 {}
N 1220 350 1290 350 {}
N 880 550 850 550 {}
N 920 550 990 550 {}
N 920 580 920 630 {}
N 1180 550 1150 550 {}
N 1220 550 1290 550 {}
N 1220 580 1220 630 {}
N 920 290 1220 290 {}
N 880 350 880 430 {}
N 880 430 920 430 {}
N 880 430 850 430 {}
N 1180 350 1150 350 {}
N 1220 430 1280 430 {}
N 920 630 1070 630 {}
N 1070 630 1220 630 {}
N 1070 630 1070 670 {}
N 1800 340 1800 310 {}
N 1800 400 1800 430 {}
N 1940 340 1940 310 {}
N 1940 400 1940 430 {}
N 1800 310 1940 310 {}
N 1800 430 1940 430 {}
N 2080 340 2080 310 {}
N 2080 400 2080 430 {}
N 1940 310 2080 310 {}
N 1940 430 2080 430 {}
N 2220 340 2220 310 {}
N 2220 400 2220 430 {}
N 2080 310 2220 310 {}
N 2080 430 2220 430 {}
N 2360 340 2360 310 {}
N 2360 400 2360 430 {}
N 2220 310 2360 310 {}
N 2220 430 2360 430 {}
N 2500 340 2500 310 {}
N 2500 400 2500 430 {}
N 2360 310 2500 310 {}
N 2360 430 2500 430 {}
N 2640 340 2640 310 {}
N 2640 400 2640 430 {}
N 2500 310 2640 310 {}
N 2500 430 2640 430 {}
N 2780 340 2780 310 {}
N 2780 400 2780 430 {}
N 2640 310 2780 310 {}
N 2640 430 2780 430 {}
N 2920 340 2920 310 {}
N 2920 400 2920 430 {}
N 2780 310 2920 310 {}
N 2780 430 2920 430 {}
N 1800 620 1800 590 {}
N 1800 680 1800 710 {}
N 1940 620 1940 590 {}
N 1940 680 1940 710 {}
N 1800 590 1940 590 {}
N 1800 710 1940 710 {}
N 2080 620 2080 590 {}
N 2080 680 2080 710 {}
N 1940 590 2080 590 {}
N 1940 710 2080 710 {}
N 2220 620 2220 590 {}
N 2220 680 2220 710 {}
N 2080 590 2220 590 {}
N 2080 710 2220 710 {}
C {devices/iopin.sym} -520 -560 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -520 -500 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -440 -440 0 0 {name=p3 lab=VIN}
C {devices/opin.sym} -520 -380 0 0 {name=p4 lab=VOUT}
C {devices/ipin.sym} -440 -320 0 0 {name=p5 lab=TRIM[4:0]}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=P1
l=10u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -560 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -440 0 1 {name=l7 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} -50 -500 0 0 {name=l8 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 90 -500 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -500 0 0 {name=P2
l=10u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -560 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 300 -440 0 1 {name=l11 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 230 -500 0 0 {name=l12 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 370 -500 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=N1
l=2u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -360 0 1 {name=l14 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 20 -240 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -50 -300 0 0 {name=l16 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 90 -300 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -300 0 0 {name=N2A
l=2u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -360 0 1 {name=l18 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 300 -240 0 1 {name=l19 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 230 -300 0 0 {name=l20 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 370 -300 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -300 0 0 {name=N2B
l=2u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -360 0 1 {name=l22 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 580 -240 0 1 {name=l23 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 510 -300 0 0 {name=l24 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 650 -300 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -300 0 0 {name=N2C
l=2u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 -360 0 1 {name=l26 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 860 -240 0 1 {name=l27 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 790 -300 0 0 {name=l28 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 930 -300 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -300 0 0 {name=N2D
l=2u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 -360 0 1 {name=l30 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1140 -240 0 1 {name=l31 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 1070 -300 0 0 {name=l32 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 1210 -300 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -60 0 0 {name=N2E
l=2u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -120 0 1 {name=l34 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 300 0 0 1 {name=l35 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 230 -60 0 0 {name=l36 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 370 -60 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -60 0 0 {name=N2F
l=2u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -120 0 1 {name=l38 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 580 0 0 1 {name=l39 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 510 -60 0 0 {name=l40 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 650 -60 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -60 0 0 {name=N2G
l=2u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 860 -120 0 1 {name=l42 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 860 0 0 1 {name=l43 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 790 -60 0 0 {name=l44 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 930 -60 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -60 0 0 {name=N2H
l=2u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 -120 0 1 {name=l46 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1140 0 0 1 {name=l47 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 1070 -60 0 0 {name=l48 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 1210 -60 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 40 1150 0 0 {name=l50 sig_type=std_logic lab=RS}
C {sg13g2_pr/rhigh.sym} 40 1200 0 0 {name=RH1
w=0.5u
l=1.31u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 10 1250 0 0 {name=l51 sig_type=std_logic lab=R1}
C {sg13g2_pr/rppd.sym} 40 1300 0 0 {name=RP1
w=0.5u
l=5.48u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 10 1350 0 0 {name=l52 sig_type=std_logic lab=R1B}
C {sg13g2_pr/rhigh.sym} 40 1400 0 0 {name=RH2
w=0.5u
l=1.31u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 10 1450 0 0 {name=l53 sig_type=std_logic lab=R2}
C {sg13g2_pr/rppd.sym} 40 1500 0 0 {name=RP2
w=0.5u
l=5.48u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 10 1550 0 0 {name=l54 sig_type=std_logic lab=R2B}
C {sg13g2_pr/rhigh.sym} 40 1600 0 0 {name=RH3
w=0.5u
l=1.31u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 10 1650 0 0 {name=l55 sig_type=std_logic lab=R3}
C {sg13g2_pr/rppd.sym} 40 1700 0 0 {name=RP3
w=0.5u
l=5.48u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 10 1750 0 0 {name=l56 sig_type=std_logic lab=R3B}
C {sg13g2_pr/rhigh.sym} 40 1800 0 0 {name=RH4
w=0.5u
l=1.31u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 10 1850 0 0 {name=l57 sig_type=std_logic lab=R4}
C {sg13g2_pr/rppd.sym} 40 1900 0 0 {name=RP4
w=0.5u
l=5.48u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 10 1950 0 0 {name=l58 sig_type=std_logic lab=R4B}
C {sg13g2_pr/rhigh.sym} 40 2000 0 0 {name=RH5
w=0.5u
l=1.31u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 10 2050 0 0 {name=l59 sig_type=std_logic lab=R5}
C {sg13g2_pr/rppd.sym} 40 2100 0 0 {name=RP5
w=0.5u
l=5.48u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 40 2150 0 0 {name=l60 sig_type=std_logic lab=TF}
C {devices/lab_pin.sym} 600 1150 0 0 {name=l61 sig_type=std_logic lab=TF}
C {sg13g2_pr/rhigh.sym} 600 1200 0 0 {name=RH6
w=0.5u
l=1.31u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 570 1250 0 0 {name=l62 sig_type=std_logic lab=R6}
C {sg13g2_pr/rppd.sym} 600 1300 0 0 {name=RP6
w=0.5u
l=5.48u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 570 1350 0 0 {name=l63 sig_type=std_logic lab=R6B}
C {sg13g2_pr/rhigh.sym} 600 1400 0 0 {name=RH7
w=0.5u
l=1.31u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 570 1450 0 0 {name=l64 sig_type=std_logic lab=R7}
C {sg13g2_pr/rppd.sym} 600 1500 0 0 {name=RP7
w=0.5u
l=5.48u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 570 1550 0 0 {name=l65 sig_type=std_logic lab=R7B}
C {sg13g2_pr/rhigh.sym} 600 1600 0 0 {name=RH8
w=0.5u
l=1.31u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 570 1650 0 0 {name=l66 sig_type=std_logic lab=R8}
C {sg13g2_pr/rppd.sym} 600 1700 0 0 {name=RP8
w=0.5u
l=5.48u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 570 1750 0 0 {name=l67 sig_type=std_logic lab=R8B}
C {sg13g2_pr/rhigh.sym} 600 1800 0 0 {name=RH9
w=0.5u
l=1.31u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 570 1850 0 0 {name=l68 sig_type=std_logic lab=R9}
C {sg13g2_pr/rppd.sym} 600 1900 0 0 {name=RP9
w=0.5u
l=5.48u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 570 1950 0 0 {name=l69 sig_type=std_logic lab=R9B}
C {sg13g2_pr/rhigh.sym} 600 2000 0 0 {name=RH10
w=0.5u
l=1.31u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 570 2050 0 0 {name=l70 sig_type=std_logic lab=R10}
C {sg13g2_pr/rppd.sym} 600 2100 0 0 {name=RP10
w=0.5u
l=5.48u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 570 2150 0 0 {name=l71 sig_type=std_logic lab=R10B}
C {sg13g2_pr/rhigh.sym} 600 2200 0 0 {name=RH11
w=0.5u
l=1.31u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 570 2250 0 0 {name=l72 sig_type=std_logic lab=R11}
C {sg13g2_pr/rppd.sym} 600 2300 0 0 {name=RP11
w=0.5u
l=5.48u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 570 2350 0 0 {name=l73 sig_type=std_logic lab=R11B}
C {sg13g2_pr/rhigh.sym} 600 2400 0 0 {name=RH12
w=0.5u
l=1.31u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 570 2450 0 0 {name=l74 sig_type=std_logic lab=R12}
C {sg13g2_pr/rppd.sym} 600 2500 0 0 {name=RP12
w=0.5u
l=5.48u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 570 2550 0 0 {name=l75 sig_type=std_logic lab=R12B}
C {sg13g2_pr/rhigh.sym} 600 2600 0 0 {name=RH13
w=0.5u
l=1.31u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 570 2650 0 0 {name=l76 sig_type=std_logic lab=R13}
C {sg13g2_pr/rppd.sym} 600 2700 0 0 {name=RP13
w=0.5u
l=5.48u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 600 2750 0 0 {name=l77 sig_type=std_logic lab=R13B}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1260 0 0 {name=S4
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 1200 0 1 {name=l78 sig_type=std_logic lab=TF}
C {devices/lab_pin.sym} 920 1320 0 1 {name=l79 sig_type=std_logic lab=T4}
C {devices/lab_pin.sym} 850 1260 0 0 {name=l80 sig_type=std_logic lab=TRIM[4]}
C {devices/lab_pin.sym} 990 1260 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 1150 0 0 {name=l82 sig_type=std_logic lab=R13B}
C {sg13g2_pr/rhigh.sym} 1160 1200 0 0 {name=RH14
w=0.5u
l=1.31u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1130 1250 0 0 {name=l83 sig_type=std_logic lab=R14}
C {sg13g2_pr/rppd.sym} 1160 1300 0 0 {name=RP14
w=0.5u
l=5.48u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1130 1350 0 0 {name=l84 sig_type=std_logic lab=R14B}
C {sg13g2_pr/rhigh.sym} 1160 1400 0 0 {name=RH15
w=0.5u
l=1.31u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1130 1450 0 0 {name=l85 sig_type=std_logic lab=R15}
C {sg13g2_pr/rppd.sym} 1160 1500 0 0 {name=RP15
w=0.5u
l=5.48u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1130 1550 0 0 {name=l86 sig_type=std_logic lab=R15B}
C {sg13g2_pr/rhigh.sym} 1160 1600 0 0 {name=RH16
w=0.5u
l=1.31u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1130 1650 0 0 {name=l87 sig_type=std_logic lab=R16}
C {sg13g2_pr/rppd.sym} 1160 1700 0 0 {name=RP16
w=0.5u
l=5.48u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1130 1750 0 0 {name=l88 sig_type=std_logic lab=R16B}
C {sg13g2_pr/rhigh.sym} 1160 1800 0 0 {name=RH17
w=0.5u
l=1.31u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1130 1850 0 0 {name=l89 sig_type=std_logic lab=R17}
C {sg13g2_pr/rppd.sym} 1160 1900 0 0 {name=RP17
w=0.5u
l=5.48u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1130 1950 0 0 {name=l90 sig_type=std_logic lab=R17B}
C {sg13g2_pr/rhigh.sym} 1160 2000 0 0 {name=RH18
w=0.5u
l=1.31u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1130 2050 0 0 {name=l91 sig_type=std_logic lab=R18}
C {sg13g2_pr/rppd.sym} 1160 2100 0 0 {name=RP18
w=0.5u
l=5.48u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1130 2150 0 0 {name=l92 sig_type=std_logic lab=R18B}
C {sg13g2_pr/rhigh.sym} 1160 2200 0 0 {name=RH19
w=0.5u
l=1.31u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1130 2250 0 0 {name=l93 sig_type=std_logic lab=R19}
C {sg13g2_pr/rppd.sym} 1160 2300 0 0 {name=RP19
w=0.5u
l=5.48u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1130 2350 0 0 {name=l94 sig_type=std_logic lab=R19B}
C {sg13g2_pr/rhigh.sym} 1160 2400 0 0 {name=RH20
w=0.5u
l=1.31u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1130 2450 0 0 {name=l95 sig_type=std_logic lab=R20}
C {sg13g2_pr/rppd.sym} 1160 2500 0 0 {name=RP20
w=0.5u
l=5.48u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1130 2550 0 0 {name=l96 sig_type=std_logic lab=R20B}
C {sg13g2_pr/rhigh.sym} 1160 2600 0 0 {name=RH21
w=0.5u
l=1.31u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1130 2650 0 0 {name=l97 sig_type=std_logic lab=R21}
C {sg13g2_pr/rppd.sym} 1160 2700 0 0 {name=RP21
w=0.5u
l=5.48u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1160 2750 0 0 {name=l98 sig_type=std_logic lab=T4}
C {devices/lab_pin.sym} 1720 1150 0 0 {name=l99 sig_type=std_logic lab=T4}
C {sg13g2_pr/rhigh.sym} 1720 1200 0 0 {name=RH22
w=0.5u
l=1.31u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1690 1250 0 0 {name=l100 sig_type=std_logic lab=R22}
C {sg13g2_pr/rppd.sym} 1720 1300 0 0 {name=RP22
w=0.5u
l=5.48u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1690 1350 0 0 {name=l101 sig_type=std_logic lab=R22B}
C {sg13g2_pr/rhigh.sym} 1720 1400 0 0 {name=RH23
w=0.5u
l=1.31u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1690 1450 0 0 {name=l102 sig_type=std_logic lab=R23}
C {sg13g2_pr/rppd.sym} 1720 1500 0 0 {name=RP23
w=0.5u
l=5.48u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1690 1550 0 0 {name=l103 sig_type=std_logic lab=R23B}
C {sg13g2_pr/rhigh.sym} 1720 1600 0 0 {name=RH24
w=0.5u
l=1.31u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1690 1650 0 0 {name=l104 sig_type=std_logic lab=R24}
C {sg13g2_pr/rppd.sym} 1720 1700 0 0 {name=RP24
w=0.5u
l=5.48u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1690 1750 0 0 {name=l105 sig_type=std_logic lab=R24B}
C {sg13g2_pr/rhigh.sym} 1720 1800 0 0 {name=RH25
w=0.5u
l=1.31u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1690 1850 0 0 {name=l106 sig_type=std_logic lab=R25}
C {sg13g2_pr/rppd.sym} 1720 1900 0 0 {name=RP25
w=0.5u
l=5.48u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1690 1950 0 0 {name=l107 sig_type=std_logic lab=R25B}
C {sg13g2_pr/rhigh.sym} 1720 2000 0 0 {name=RH26
w=0.5u
l=1.31u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1690 2050 0 0 {name=l108 sig_type=std_logic lab=R26}
C {sg13g2_pr/rppd.sym} 1720 2100 0 0 {name=RP26
w=0.5u
l=5.48u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1690 2150 0 0 {name=l109 sig_type=std_logic lab=R26B}
C {sg13g2_pr/rhigh.sym} 1720 2200 0 0 {name=RH27
w=0.5u
l=1.31u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1690 2250 0 0 {name=l110 sig_type=std_logic lab=R27}
C {sg13g2_pr/rppd.sym} 1720 2300 0 0 {name=RP27
w=0.5u
l=5.48u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1690 2350 0 0 {name=l111 sig_type=std_logic lab=R27B}
C {sg13g2_pr/rhigh.sym} 1720 2400 0 0 {name=RH28
w=0.5u
l=1.31u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1690 2450 0 0 {name=l112 sig_type=std_logic lab=R28}
C {sg13g2_pr/rppd.sym} 1720 2500 0 0 {name=RP28
w=0.5u
l=5.48u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1690 2550 0 0 {name=l113 sig_type=std_logic lab=R28B}
C {sg13g2_pr/rhigh.sym} 1720 2600 0 0 {name=RH29
w=0.5u
l=1.31u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1690 2650 0 0 {name=l114 sig_type=std_logic lab=R29}
C {sg13g2_pr/rppd.sym} 1720 2700 0 0 {name=RP29
w=0.5u
l=5.48u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1720 2750 0 0 {name=l115 sig_type=std_logic lab=T3}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 1260 0 0 {name=S3
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2040 1200 0 1 {name=l116 sig_type=std_logic lab=T4}
C {devices/lab_pin.sym} 2040 1320 0 1 {name=l117 sig_type=std_logic lab=T3}
C {devices/lab_pin.sym} 1970 1260 0 0 {name=l118 sig_type=std_logic lab=TRIM[3]}
C {devices/lab_pin.sym} 2110 1260 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2280 1150 0 0 {name=l120 sig_type=std_logic lab=T3}
C {sg13g2_pr/rhigh.sym} 2280 1200 0 0 {name=RH30
w=0.5u
l=1.31u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2250 1250 0 0 {name=l121 sig_type=std_logic lab=R30}
C {sg13g2_pr/rppd.sym} 2280 1300 0 0 {name=RP30
w=0.5u
l=5.48u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2250 1350 0 0 {name=l122 sig_type=std_logic lab=R30B}
C {sg13g2_pr/rhigh.sym} 2280 1400 0 0 {name=RH31
w=0.5u
l=1.31u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2250 1450 0 0 {name=l123 sig_type=std_logic lab=R31}
C {sg13g2_pr/rppd.sym} 2280 1500 0 0 {name=RP31
w=0.5u
l=5.48u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2250 1550 0 0 {name=l124 sig_type=std_logic lab=R31B}
C {sg13g2_pr/rhigh.sym} 2280 1600 0 0 {name=RH32
w=0.5u
l=1.31u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2250 1650 0 0 {name=l125 sig_type=std_logic lab=R32}
C {sg13g2_pr/rppd.sym} 2280 1700 0 0 {name=RP32
w=0.5u
l=5.48u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2250 1750 0 0 {name=l126 sig_type=std_logic lab=R32B}
C {sg13g2_pr/rhigh.sym} 2280 1800 0 0 {name=RH33
w=0.5u
l=1.31u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2250 1850 0 0 {name=l127 sig_type=std_logic lab=R33}
C {sg13g2_pr/rppd.sym} 2280 1900 0 0 {name=RP33
w=0.5u
l=5.48u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2280 1950 0 0 {name=l128 sig_type=std_logic lab=T2}
C {sg13g2_pr/sg13_hv_nmos.sym} 2580 1260 0 0 {name=S2
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2600 1200 0 1 {name=l129 sig_type=std_logic lab=T3}
C {devices/lab_pin.sym} 2600 1320 0 1 {name=l130 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 2530 1260 0 0 {name=l131 sig_type=std_logic lab=TRIM[2]}
C {devices/lab_pin.sym} 2670 1260 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2840 1150 0 0 {name=l133 sig_type=std_logic lab=T2}
C {sg13g2_pr/rhigh.sym} 2840 1200 0 0 {name=RH34
w=0.5u
l=1.31u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2810 1250 0 0 {name=l134 sig_type=std_logic lab=R34}
C {sg13g2_pr/rppd.sym} 2840 1300 0 0 {name=RP34
w=0.5u
l=5.48u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2810 1350 0 0 {name=l135 sig_type=std_logic lab=R34B}
C {sg13g2_pr/rhigh.sym} 2840 1400 0 0 {name=RH35
w=0.5u
l=1.31u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2810 1450 0 0 {name=l136 sig_type=std_logic lab=R35}
C {sg13g2_pr/rppd.sym} 2840 1500 0 0 {name=RP35
w=0.5u
l=5.48u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 2840 1550 0 0 {name=l137 sig_type=std_logic lab=T1}
C {sg13g2_pr/sg13_hv_nmos.sym} 3140 1260 0 0 {name=S1
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3160 1200 0 1 {name=l138 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 3160 1320 0 1 {name=l139 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 3090 1260 0 0 {name=l140 sig_type=std_logic lab=TRIM[1]}
C {devices/lab_pin.sym} 3230 1260 0 1 {name=l141 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3400 1150 0 0 {name=l142 sig_type=std_logic lab=T1}
C {sg13g2_pr/rhigh.sym} 3400 1200 0 0 {name=RH36
w=0.5u
l=1.31u
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 3370 1250 0 0 {name=l143 sig_type=std_logic lab=R36}
C {sg13g2_pr/rppd.sym} 3400 1300 0 0 {name=RP36
w=0.5u
l=5.48u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 3400 1350 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 1260 0 0 {name=S0
l=0.45u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3720 1200 0 1 {name=l145 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 3720 1320 0 1 {name=l146 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3650 1260 0 0 {name=l147 sig_type=std_logic lab=TRIM[0]}
C {devices/lab_pin.sym} 3790 1260 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -500 0 0 {name=SP
l=20u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -560 0 1 {name=l149 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 -440 0 1 {name=l150 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 1450 -500 0 0 {name=l151 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1590 -500 0 1 {name=l152 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -300 0 0 {name=SNA
l=2u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 -360 0 1 {name=l153 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 1520 -240 0 1 {name=l154 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1450 -300 0 0 {name=l155 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1590 -300 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 -300 0 0 {name=SNB
l=2u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1800 -360 0 1 {name=l157 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 1800 -240 0 1 {name=l158 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1730 -300 0 0 {name=l159 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1870 -300 0 1 {name=l160 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 -500 0 0 {name=SK
l=1u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1800 -560 0 1 {name=l161 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1800 -440 0 1 {name=l162 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 1730 -500 0 0 {name=l163 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 1870 -500 0 1 {name=l164 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -500 0 0 {name=PC1
l=10u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 -560 0 1 {name=l165 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2320 -440 0 1 {name=l166 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 2250 -500 0 0 {name=l167 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 2390 -500 0 1 {name=l168 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2580 -500 0 0 {name=PC2
l=10u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2600 -560 0 1 {name=l169 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2600 -440 0 1 {name=l170 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 2530 -500 0 0 {name=l171 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 2670 -500 0 1 {name=l172 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 -500 0 0 {name=PC3
l=10u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2880 -560 0 1 {name=l173 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2880 -440 0 1 {name=l174 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 2810 -500 0 0 {name=l175 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 2950 -500 0 1 {name=l176 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3140 -500 0 0 {name=PC4
l=10u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3160 -560 0 1 {name=l177 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3160 -440 0 1 {name=l178 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 3090 -500 0 0 {name=l179 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 3230 -500 0 1 {name=l180 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -300 0 0 {name=MD
l=2u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 -360 0 1 {name=l181 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 2320 -240 0 1 {name=l182 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2250 -300 0 0 {name=l183 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 2390 -300 0 1 {name=l184 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 -300 0 0 {name=T1A
l=2u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2600 -360 0 1 {name=l185 sig_type=std_logic lab=T1X}
C {devices/lab_pin.sym} 2600 -240 0 1 {name=l186 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2530 -300 0 0 {name=l187 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 2670 -300 0 1 {name=l188 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 -300 0 0 {name=T1B
l=2u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2880 -360 0 1 {name=l189 sig_type=std_logic lab=T1X}
C {devices/lab_pin.sym} 2880 -240 0 1 {name=l190 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2810 -300 0 0 {name=l191 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 2950 -300 0 1 {name=l192 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 -300 0 0 {name=T1C
l=2u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3160 -360 0 1 {name=l193 sig_type=std_logic lab=T1X}
C {devices/lab_pin.sym} 3160 -240 0 1 {name=l194 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3090 -300 0 0 {name=l195 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 3230 -300 0 1 {name=l196 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3420 -300 0 0 {name=T1D
l=2u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3440 -360 0 1 {name=l197 sig_type=std_logic lab=T1X}
C {devices/lab_pin.sym} 3440 -240 0 1 {name=l198 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3370 -300 0 0 {name=l199 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 3510 -300 0 1 {name=l200 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 -60 0 0 {name=T2A
l=2u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2600 -120 0 1 {name=l201 sig_type=std_logic lab=T2X}
C {devices/lab_pin.sym} 2600 0 0 1 {name=l202 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2530 -60 0 0 {name=l203 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 2670 -60 0 1 {name=l204 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2860 -60 0 0 {name=T2B
l=2u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2880 -120 0 1 {name=l205 sig_type=std_logic lab=T2X}
C {devices/lab_pin.sym} 2880 0 0 1 {name=l206 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2810 -60 0 0 {name=l207 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 2950 -60 0 1 {name=l208 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3140 -60 0 0 {name=T2C
l=2u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3160 -120 0 1 {name=l209 sig_type=std_logic lab=T2X}
C {devices/lab_pin.sym} 3160 0 0 1 {name=l210 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3090 -60 0 0 {name=l211 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 3230 -60 0 1 {name=l212 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3420 -60 0 0 {name=T2D
l=2u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3440 -120 0 1 {name=l213 sig_type=std_logic lab=T2X}
C {devices/lab_pin.sym} 3440 0 0 1 {name=l214 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3370 -60 0 0 {name=l215 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 3510 -60 0 1 {name=l216 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 350 0 0 {name=LA1
l=2u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 190 350 0 1 {name=l217 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 350 0 0 {name=LB1
l=2u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 490 350 0 1 {name=l218 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 550 0 0 {name=A1
l=8u
w=11.52u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 50 550 0 0 {name=l219 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 190 550 0 1 {name=l220 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 550 0 0 {name=B1
l=8u
w=11.52u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 350 550 0 0 {name=l221 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 490 550 0 1 {name=l222 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 290 0 0 {name=l223 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 50 430 0 0 {name=l224 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 350 350 0 0 {name=l225 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 480 430 0 1 {name=l226 sig_type=std_logic lab=V1}
C {devices/lab_pin.sym} 270 670 0 1 {name=l227 sig_type=std_logic lab=T1X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 350 0 0 {name=LA2
l=2u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 990 350 0 1 {name=l228 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 350 0 0 {name=LB2
l=2u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1290 350 0 1 {name=l229 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 550 0 0 {name=A2
l=8u
w=11.52u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 850 550 0 0 {name=l230 sig_type=std_logic lab=V1}
C {devices/lab_pin.sym} 990 550 0 1 {name=l231 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 550 0 0 {name=B2
l=8u
w=11.52u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1150 550 0 0 {name=l232 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 1290 550 0 1 {name=l233 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 290 0 0 {name=l234 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 850 430 0 0 {name=l235 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1150 350 0 0 {name=l236 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1280 430 0 1 {name=l237 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 1070 670 0 1 {name=l238 sig_type=std_logic lab=T2X}
C {sg13g2_pr/cap_cmim.sym} 1800 370 0 0 {name=C1A
model=cap_cmim
w=28.9u
l=28.9u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1940 370 0 0 {name=C1B
model=cap_cmim
w=28.9u
l=28.9u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 2080 370 0 0 {name=C1C
model=cap_cmim
w=28.9u
l=28.9u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 2220 370 0 0 {name=C1D
model=cap_cmim
w=28.9u
l=28.9u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 2360 370 0 0 {name=C1E
model=cap_cmim
w=28.9u
l=28.9u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 2500 370 0 0 {name=C1F
model=cap_cmim
w=28.9u
l=28.9u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 2640 370 0 0 {name=C1G
model=cap_cmim
w=28.9u
l=28.9u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 2780 370 0 0 {name=C1H
model=cap_cmim
w=28.9u
l=28.9u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 2920 370 0 0 {name=C1I
model=cap_cmim
w=28.9u
l=28.9u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1800 310 0 0 {name=l239 sig_type=std_logic lab=V1}
C {devices/lab_pin.sym} 1800 430 0 0 {name=l240 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1800 650 0 0 {name=C2A
model=cap_cmim
w=28.9u
l=28.9u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 1940 650 0 0 {name=C2B
model=cap_cmim
w=28.9u
l=28.9u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 2080 650 0 0 {name=C2C
model=cap_cmim
w=28.9u
l=28.9u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 2220 650 0 0 {name=C2D
model=cap_cmim
w=28.9u
l=28.9u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1800 590 0 0 {name=l241 sig_type=std_logic lab=VOUT}
C {devices/lab_pin.sym} 1800 710 0 0 {name=l242 sig_type=std_logic lab=VSS}
