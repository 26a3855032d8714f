* Panbrix macro, wiring only
.subckt pbx_top VDD VSS BRP BRN CLK RST_N CHOP_EN TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 BS

Xbias VDD VSS VCM IB1 IB2 pbx_bias

* first integrator, bridge outputs are its virtual grounds
Xota1 VDD VSS BRP BRN V1P V1N V1P V1N CHOP INT_RST IB1 VCM pbx_ota1
Xcint1 BRP BRN V1P V1N INT_RST VSS pbx_cint1

* second integrator with the feedforward zero
Xota2 VDD VSS V1P V1N V2P V2N INT_RST IB2 VCM pbx_ota2

* quantizer and feedback
Xcmp VDD VSS V2P V2N CMP_CLK Q QB pbx_cmp
Xfbdac VDD VSS Q QB BRP BRN pbx_fbdac
Xtrim VDD VSS TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 BRP BRN pbx_trim

Xctrl VDD VSS CLK RST_N CHOP_EN Q CMP_CLK CHOP INT_RST BS pbx_ctrl

* estimated wire loads
Cw_brp BRP VSS 30f
Cw_brn BRN VSS 30f
Cw_v1p V1P VSS 20f
Cw_v1n V1N VSS 20f
Cw_v2p V2P VSS 15f
Cw_v2n V2N VSS 15f
Cw_q Q VSS 15f
Cw_qb QB VSS 15f
Cw_chop CHOP VSS 25f
Cw_cmpclk CMP_CLK VSS 15f
Cw_intrst INT_RST VSS 30f
Cw_vcm VCM VSS 20f
Cw_ib1 IB1 VSS 20f
Cw_ib2 IB2 VSS 20f
.ends pbx_top
