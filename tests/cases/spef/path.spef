*SPEF "IEEE 1481-1998"
*DESIGN "path"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET n3 7.3
*CONN
*I u1:Y O *D sky130_fd_sc_hd__inv_1
*I u2:A I *D sky130_fd_sc_hd__nand2_1
*I u5:B I *D sky130_fd_sc_hd__nand2_1
*CAP
1 n3:1 4.0
2 n3:2 2.5
3 u2:A 0.8
*RES
1 u1:Y n3:1 150
2 n3:1 u2:A 220
3 n3:1 n3:2 90
4 n3:2 u5:B 40
*END
