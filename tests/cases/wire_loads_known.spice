* vesal_core, a small extraction with known loads
.subckt vesal_core VDD VSS EN INP INN OUTP OUTN VCM VGCM IBOTA IBCMFB P1 P1B P1E P1EB P2 P2B
X0 xsw_xp P2 INP VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.15
X1 VCM P2B xcmfb_rpo VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X2 VSS xota_o1n OUTP VSS sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=0.5
X3 OUTN cmc sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X4 OUTN xota_zn VSS sky130_fd_pr__res_high_po_2p85 l=2.5
Cw0 OUTP VSS 10e-15
Cw1 OUTN VSS 10e-15
Cw2 xota_o1p VSS 10e-15
Cw3 xota_o1n VSS 10e-15
Cw4 xota_tail VSS 10e-15
Cw5 cmc VSS 10e-15
Cw6 xota_zp VSS 10e-15
Cw7 xota_zn VSS 10e-15
Cw8 xcmfb_vb VSS 10e-15
Cw9 xcmfb_rpc VSS 10e-15
Cw10 xcmfb_rnc VSS 10e-15
Cw11 xcmfb_rpo VSS 10e-15
Cw12 xcmfb_rno VSS 10e-15
Cw13 xsw_xp VSS 10e-15
Cw14 xsw_xn VSS 10e-15
Cw15 gp VSS 10e-15
Cw16 gn VSS 10e-15
Cw17 xsw_fp VSS 10e-15
Cw18 xsw_fn VSS 10e-15
Cw19 xsw_kp VSS 10e-15
Cw20 xsw_kn VSS 10e-15
Cw21 xsw_lp VSS 10e-15
Cw22 xsw_ln VSS 10e-15
Cw23 P1 VSS 10e-15
Cw24 P1B VSS 10e-15
Cw25 P1E VSS 10e-15
Cw26 P1EB VSS 10e-15
Cw27 P2 VSS 10e-15
Cw28 P2B VSS 10e-15
Cw29 OUTP VDD 3e-15
Cw30 OUTP cmc 5e-15
Cw31 gp OUTP 2e-15
Cw32 gp xsw_xp 7e-15
Cw33 cmc OUTP 1e-15
Cw34 P1 P1B 4e-15
Cw35 P1 VDD 0.5e-15
.ends vesal_core
