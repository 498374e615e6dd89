*SPEF "IEEE 1481-1998"
*DESIGN "path"
*DATE "Mon Jan  6 09:14:02 2025"
*VENDOR "OpenRCX"
*PROGRAM "Parallel Extraction"
*VERSION "1.0"
*DESIGN_FLOW "NAME_SCOPE LOCAL" "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

// names of nets and instances
*NAME_MAP
*1 a
*2 y\[0\]
*3 n3
*4 u1
*5 u2

*PORTS
*1 I
*2 O *C 12.5 0.0

*D_NET *1 0.0012
*CONN
*P *1 I *C 12.5 40.0
*I *4:A I *C 14.2 40.1 *L 0.0017 *D sky130_fd_sc_hd__inv_1
*CAP
1 *4:A 0.0012
*RES
1 *1 *4:A 50
*END

*D_NET *3 0.0073
*CONN
*I *5:A I *C 20.3 38.0 *L 0.0023 *D sky130_fd_sc_hd__nand2_1
*P *2 O *C 12.5 0.0
*I *4:Y O *C 15.0 40.1 *D sky130_fd_sc_hd__inv_1
*CAP
1 *3:0 0.004
2 *2 0.0033
*RES
1 *4:Y *3:0 150
2 *3:0 *5:A 220
3 *3:0 *2 1000
*END
