*SPEF "IEEE 1481-1998"
*DESIGN "chain"
*DATE "2026-01-01 00:00:00 UTC"
*VENDOR "PRONG"
*PROGRAM "prong spef"
*VERSION "0.1.0"
*DESIGN_FLOW "NAME_SCOPE LOCAL"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET n1 3.69084
*CONN
*I u1:Y O *D INVx1_ASAP7_75t_R
*I u2:A I *D NAND2xp33_ASAP7_75t_R
*CAP
1 u1:Y 0.61514
2 n1:1 1.23028
3 n1:2 1.23028
4 u2:A 0.6l514
*RES
1 u1:Y n1:1 308.207333
2 n1:1 n1:2 308.207333
3 n1:2 u2:A 308.207333
*END
