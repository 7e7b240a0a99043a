* build/netlist/gmc_filter.spice as xschem writes it from cells/gmc_filter/gmc_filter.sch at commit 624d2ed
.subckt gmc_filter VDD VSS VIN VOUT TRIM[4] TRIM[3] TRIM[2] TRIM[1] TRIM[0]
*.PININFO VDD:B VSS:B VIN:I VOUT:O TRIM[4:0]:I
XP1 NG PG VDD VDD sg13_lv_pmos w=2u l=10u ng=1 m=1
XP2 PG PG VDD VDD sg13_lv_pmos w=2u l=10u ng=1 m=1
XN1 NG NG VSS VSS sg13_lv_nmos w=5u l=2u ng=1 m=1
XN2A PG NG RS VSS sg13_lv_nmos w=5u l=2u ng=1 m=1
XN2B PG NG RS VSS sg13_lv_nmos w=5u l=2u ng=1 m=1
XN2C PG NG RS VSS sg13_lv_nmos w=5u l=2u ng=1 m=1
XN2D PG NG RS VSS sg13_lv_nmos w=5u l=2u ng=1 m=1
XN2E PG NG RS VSS sg13_lv_nmos w=5u l=2u ng=1 m=1
XN2F PG NG RS VSS sg13_lv_nmos w=5u l=2u ng=1 m=1
XN2G PG NG RS VSS sg13_lv_nmos w=5u l=2u ng=1 m=1
XN2H PG NG RS VSS sg13_lv_nmos w=5u l=2u ng=1 m=1
XRH1 RS R1 VSS rhigh w=0.5u l=1.31u m=1 b=0
XRP1 R1 R1B VSS rppd w=0.5u l=5.48u m=1 b=0
XRH2 R1B R2 VSS rhigh w=0.5u l=1.31u m=1 b=0
XRP2 R2 R2B VSS rppd w=0.5u l=5.48u m=1 b=0
XRH3 R2B R3 VSS rhigh w=0.5u l=1.31u m=1 b=0
XRP3 R3 R3B VSS rppd w=0.5u l=5.48u m=1 b=0
XRH4 R3B R4 VSS rhigh w=0.5u l=1.31u m=1 b=0
XRP4 R4 R4B VSS rppd w=0.5u l=5.48u m=1 b=0
XRH5 R4B R5 VSS rhigh w=0.5u l=1.31u m=1 b=0
XRP5 R5 TF VSS rppd w=0.5u l=5.48u m=1 b=0
XRH6 TF R6 VSS rhigh w=0.5u l=1.31u m=1 b=0
XRP6 R6 R6B VSS rppd w=0.5u l=5.48u m=1 b=0
XRH7 R6B R7 VSS rhigh w=0.5u l=1.31u m=1 b=0
XRP7 R7 R7B VSS rppd w=0.5u l=5.48u m=1 b=0
XRH8 R7B R8 VSS rhigh w=0.5u l=1.31u m=1 b=0
XRP8 R8 R8B VSS rppd w=0.5u l=5.48u m=1 b=0
XRH9 R8B R9 VSS rhigh w=0.5u l=1.31u m=1 b=0
XRP9 R9 R9B VSS rppd w=0.5u l=5.48u m=1 b=0
XRH10 R9B R10 VSS rhigh w=0.5u l=1.31u m=1 b=0
XRP10 R10 R10B VSS rppd w=0.5u l=5.48u m=1 b=0
XRH11 R10B R11 VSS rhigh w=0.5u l=1.31u m=1 b=0
XRP11 R11 R11B VSS rppd w=0.5u l=5.48u m=1 b=0
XRH12 R11B R12 VSS rhigh w=0.5u l=1.31u m=1 b=0
XRP12 R12 R12B VSS rppd w=0.5u l=5.48u m=1 b=0
XRH13 R12B R13 VSS rhigh w=0.5u l=1.31u m=1 b=0
XRP13 R13 R13B VSS rppd w=0.5u l=5.48u m=1 b=0
XS4 TF TRIM[4] T4 VSS sg13_hv_nmos w=20u l=0.45u ng=4 m=1
XRH14 R13B R14 VSS rhigh w=0.5u l=1.31u m=1 b=0
XRP14 R14 R14B VSS rppd w=0.5u l=5.48u m=1 b=0
XRH15 R14B R15 VSS rhigh w=0.5u l=1.31u m=1 b=0
XRP15 R15 R15B VSS rppd w=0.5u l=5.48u m=1 b=0
XRH16 R15B R16 VSS rhigh w=0.5u l=1.31u m=1 b=0
XRP16 R16 R16B VSS rppd w=0.5u l=5.48u m=1 b=0
XRH17 R16B R17 VSS rhigh w=0.5u l=1.31u m=1 b=0
XRP17 R17 R17B VSS rppd w=0.5u l=5.48u m=1 b=0
XRH18 R17B R18 VSS rhigh w=0.5u l=1.31u m=1 b=0
XRP18 R18 R18B VSS rppd w=0.5u l=5.48u m=1 b=0
XRH19 R18B R19 VSS rhigh w=0.5u l=1.31u m=1 b=0
XRP19 R19 R19B VSS rppd w=0.5u l=5.48u m=1 b=0
XRH20 R19B R20 VSS rhigh w=0.5u l=1.31u m=1 b=0
XRP20 R20 R20B VSS rppd w=0.5u l=5.48u m=1 b=0
XRH21 R20B R21 VSS rhigh w=0.5u l=1.31u m=1 b=0
XRP21 R21 T4 VSS rppd w=0.5u l=5.48u m=1 b=0
XRH22 T4 R22 VSS rhigh w=0.5u l=1.31u m=1 b=0
XRP22 R22 R22B VSS rppd w=0.5u l=5.48u m=1 b=0
XRH23 R22B R23 VSS rhigh w=0.5u l=1.31u m=1 b=0
XRP23 R23 R23B VSS rppd w=0.5u l=5.48u m=1 b=0
XRH24 R23B R24 VSS rhigh w=0.5u l=1.31u m=1 b=0
XRP24 R24 R24B VSS rppd w=0.5u l=5.48u m=1 b=0
XRH25 R24B R25 VSS rhigh w=0.5u l=1.31u m=1 b=0
XRP25 R25 R25B VSS rppd w=0.5u l=5.48u m=1 b=0
XRH26 R25B R26 VSS rhigh w=0.5u l=1.31u m=1 b=0
XRP26 R26 R26B VSS rppd w=0.5u l=5.48u m=1 b=0
XRH27 R26B R27 VSS rhigh w=0.5u l=1.31u m=1 b=0
XRP27 R27 R27B VSS rppd w=0.5u l=5.48u m=1 b=0
XRH28 R27B R28 VSS rhigh w=0.5u l=1.31u m=1 b=0
XRP28 R28 R28B VSS rppd w=0.5u l=5.48u m=1 b=0
XRH29 R28B R29 VSS rhigh w=0.5u l=1.31u m=1 b=0
XRP29 R29 T3 VSS rppd w=0.5u l=5.48u m=1 b=0
XS3 T4 TRIM[3] T3 VSS sg13_hv_nmos w=20u l=0.45u ng=4 m=1
XRH30 T3 R30 VSS rhigh w=0.5u l=1.31u m=1 b=0
XRP30 R30 R30B VSS rppd w=0.5u l=5.48u m=1 b=0
XRH31 R30B R31 VSS rhigh w=0.5u l=1.31u m=1 b=0
XRP31 R31 R31B VSS rppd w=0.5u l=5.48u m=1 b=0
XRH32 R31B R32 VSS rhigh w=0.5u l=1.31u m=1 b=0
XRP32 R32 R32B VSS rppd w=0.5u l=5.48u m=1 b=0
XRH33 R32B R33 VSS rhigh w=0.5u l=1.31u m=1 b=0
XRP33 R33 T2 VSS rppd w=0.5u l=5.48u m=1 b=0
XS2 T3 TRIM[2] T2 VSS sg13_hv_nmos w=20u l=0.45u ng=4 m=1
XRH34 T2 R34 VSS rhigh w=0.5u l=1.31u m=1 b=0
XRP34 R34 R34B VSS rppd w=0.5u l=5.48u m=1 b=0
XRH35 R34B R35 VSS rhigh w=0.5u l=1.31u m=1 b=0
XRP35 R35 T1 VSS rppd w=0.5u l=5.48u m=1 b=0
XS1 T2 TRIM[1] T1 VSS sg13_hv_nmos w=20u l=0.45u ng=4 m=1
XRH36 T1 R36 VSS rhigh w=0.5u l=1.31u m=1 b=0
XRP36 R36 VSS VSS rppd w=0.5u l=5.48u m=1 b=0
XS0 T1 TRIM[0] VSS VSS sg13_hv_nmos w=20u l=0.45u ng=4 m=1
XSP S VSS VDD VDD sg13_lv_pmos w=0.3u l=20u ng=1 m=1
XSNA S NB VSS VSS sg13_lv_nmos w=8u l=2u ng=1 m=1
XSNB S NB VSS VSS sg13_lv_nmos w=8u l=2u ng=1 m=1
XSK PG S NG VSS sg13_lv_nmos w=0.5u l=1u ng=1 m=1
XPC1 NB PG VDD VDD sg13_lv_pmos w=2u l=10u ng=1 m=1
XPC2 NB PG VDD VDD sg13_lv_pmos w=2u l=10u ng=1 m=1
XPC3 NB PG VDD VDD sg13_lv_pmos w=2u l=10u ng=1 m=1
XPC4 NB PG VDD VDD sg13_lv_pmos w=2u l=10u ng=1 m=1
XMD NB NB VSS VSS sg13_lv_nmos w=8u l=2u ng=1 m=1
XT1A T1X NB VSS VSS sg13_lv_nmos w=8u l=2u ng=1 m=1
XT1B T1X NB VSS VSS sg13_lv_nmos w=8u l=2u ng=1 m=1
XT1C T1X NB VSS VSS sg13_lv_nmos w=8u l=2u ng=1 m=1
XT1D T1X NB VSS VSS sg13_lv_nmos w=8u l=2u ng=1 m=1
XT2A T2X NB VSS VSS sg13_lv_nmos w=8u l=2u ng=1 m=1
XT2B T2X NB VSS VSS sg13_lv_nmos w=8u l=2u ng=1 m=1
XT2C T2X NB VSS VSS sg13_lv_nmos w=8u l=2u ng=1 m=1
XT2D T2X NB VSS VSS sg13_lv_nmos w=8u l=2u ng=1 m=1
XLA1 D1 D1 VDD VDD sg13_lv_pmos w=10u l=2u ng=1 m=1
XLB1 V1 D1 VDD VDD sg13_lv_pmos w=10u l=2u ng=1 m=1
XA1 D1 VIN T1X VSS sg13_lv_nmos w=11.52u l=8u ng=3 m=1
XB1 V1 VOUT T1X VSS sg13_lv_nmos w=11.52u l=8u ng=3 m=1
XLA2 D2 D2 VDD VDD sg13_lv_pmos w=10u l=2u ng=1 m=1
XLB2 VOUT D2 VDD VDD sg13_lv_pmos w=10u l=2u ng=1 m=1
XA2 D2 V1 T2X VSS sg13_lv_nmos w=11.52u l=8u ng=3 m=1
XB2 VOUT VOUT T2X VSS sg13_lv_nmos w=11.52u l=8u ng=3 m=1
XC1A V1 VSS cap_cmim w=28.9u l=28.9u m=1
XC1B V1 VSS cap_cmim w=28.9u l=28.9u m=1
XC1C V1 VSS cap_cmim w=28.9u l=28.9u m=1
XC1D V1 VSS cap_cmim w=28.9u l=28.9u m=1
XC1E V1 VSS cap_cmim w=28.9u l=28.9u m=1
XC1F V1 VSS cap_cmim w=28.9u l=28.9u m=1
XC1G V1 VSS cap_cmim w=28.9u l=28.9u m=1
XC1H V1 VSS cap_cmim w=28.9u l=28.9u m=1
XC1I V1 VSS cap_cmim w=28.9u l=28.9u m=1
XC2A VOUT VSS cap_cmim w=28.9u l=28.9u m=1
XC2B VOUT VSS cap_cmim w=28.9u l=28.9u m=1
XC2C VOUT VSS cap_cmim w=28.9u l=28.9u m=1
XC2D VOUT VSS cap_cmim w=28.9u l=28.9u m=1
.ends
