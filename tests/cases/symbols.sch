v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {symbols.sch  --  every project symbol, each pin on its own net} -140 -200 0 0 0.4 0.4 {}
T {Each net is named after its cell and pin, so that a swapped or missing pin shows in the netlist} -140 -160 0 0 0.25 0.25 {}
C {bias_mirror.sym} 0 0 0 0 {name=xbias_mirror}
C {lab_pin.sym} 0 -60 0 0 {name=l1 lab=bias_mirror_vdd}
C {lab_pin.sym} 0 60 0 0 {name=l2 lab=bias_mirror_vss}
C {lab_pin.sym} -140 0 0 0 {name=l3 lab=bias_mirror_ibias}
C {lab_pin.sym} 140 -10 0 1 {name=l4 lab=bias_mirror_vpb}
C {lab_pin.sym} 140 10 0 1 {name=l5 lab=bias_mirror_vgp}
C {cap_x.sym} 500 0 0 0 {name=xcap_x}
C {lab_pin.sym} 500 -50 0 0 {name=l6 lab=cap_x_top}
C {lab_pin.sym} 500 50 0 0 {name=l7 lab=cap_x_bot}
C {comparator.sym} 900 0 0 0 {name=xcomparator}
C {lab_pin.sym} 900 -60 0 0 {name=l8 lab=comparator_vdd}
C {lab_pin.sym} 900 60 0 0 {name=l9 lab=comparator_vss}
C {lab_pin.sym} 760 20 0 0 {name=l10 lab=comparator_clk}
C {lab_pin.sym} 760 -20 0 0 {name=l11 lab=comparator_inp}
C {lab_pin.sym} 760 0 0 0 {name=l12 lab=comparator_inn}
C {lab_pin.sym} 1040 0 0 1 {name=l13 lab=comparator_cmp}
C {mux.sym} 0 400 0 0 {name=xmux}
C {lab_pin.sym} 0 320 0 0 {name=l14 lab=mux_vdd}
C {lab_pin.sym} 0 480 0 0 {name=l15 lab=mux_vss}
C {lab_pin.sym} -140 400 0 0 {name=l16 lab=mux_vcm}
C {lab_pin.sym} -140 360 0 0 {name=l17 lab=mux_snsr}
C {lab_pin.sym} -140 380 0 0 {name=l18 lab=mux_rref}
C {lab_pin.sym} -140 420 0 0 {name=l19 lab=mux_sel}
C {lab_pin.sym} -140 440 0 0 {name=l20 lab=mux_selb}
C {lab_pin.sym} 140 390 0 1 {name=l21 lab=mux_ym}
C {lab_pin.sym} 140 410 0 1 {name=l22 lab=mux_y}
C {vcii.sym} 500 400 0 0 {name=xvcii}
C {lab_pin.sym} 500 320 0 0 {name=l23 lab=vcii_vdd}
C {lab_pin.sym} 500 480 0 0 {name=l24 lab=vcii_vss}
C {lab_pin.sym} 360 360 0 0 {name=l25 lab=vcii_y}
C {lab_pin.sym} 360 380 0 0 {name=l26 lab=vcii_ys}
C {lab_pin.sym} 640 380 0 1 {name=l27 lab=vcii_x}
C {lab_pin.sym} 640 400 0 1 {name=l28 lab=vcii_z}
C {lab_pin.sym} 640 420 0 1 {name=l29 lab=vcii_zs}
C {lab_pin.sym} 360 400 0 0 {name=l30 lab=vcii_vcm}
C {lab_pin.sym} 360 420 0 0 {name=l31 lab=vcii_vpb}
C {lab_pin.sym} 360 440 0 0 {name=l32 lab=vcii_vgp}
C {trim_array.sym} 1000 400 0 0 {name=xtrim_array}
C {lab_pin.sym} 1000 250 0 0 {name=l33 lab=trim_array_vdd}
C {lab_pin.sym} 1000 550 0 0 {name=l34 lab=trim_array_vss}
C {lab_pin.sym} 1140 380 0 1 {name=l35 lab=trim_array_a}
C {lab_pin.sym} 1140 420 0 1 {name=l36 lab=trim_array_b}
C {lab_pin.sym} 860 290 0 0 {name=l37 lab=trim_array_t0}
C {lab_pin.sym} 860 310 0 0 {name=l38 lab=trim_array_t1}
C {lab_pin.sym} 860 330 0 0 {name=l39 lab=trim_array_t2}
C {lab_pin.sym} 860 350 0 0 {name=l40 lab=trim_array_t3}
C {lab_pin.sym} 860 370 0 0 {name=l41 lab=trim_array_t4}
C {lab_pin.sym} 860 390 0 0 {name=l42 lab=trim_array_t0b}
C {lab_pin.sym} 860 410 0 0 {name=l43 lab=trim_array_t1b}
C {lab_pin.sym} 860 430 0 0 {name=l44 lab=trim_array_t2b}
C {lab_pin.sym} 860 450 0 0 {name=l45 lab=trim_array_t3b}
C {lab_pin.sym} 860 470 0 0 {name=l46 lab=trim_array_t4b}
C {lab_pin.sym} 860 490 0 0 {name=l47 lab=trim_array_half}
C {lab_pin.sym} 860 510 0 0 {name=l48 lab=trim_array_halfb}
C {channel.sym} 500 1000 0 0 {name=xchannel}
C {lab_pin.sym} 500 820 0 0 {name=l49 lab=channel_vdd}
C {lab_pin.sym} 500 1180 0 0 {name=l50 lab=channel_vss}
C {lab_pin.sym} 360 860 0 0 {name=l51 lab=channel_ibias}
C {lab_pin.sym} 360 880 0 0 {name=l52 lab=channel_vcm}
C {lab_pin.sym} 360 900 0 0 {name=l53 lab=channel_vcmp}
C {lab_pin.sym} 360 920 0 0 {name=l54 lab=channel_snsr}
C {lab_pin.sym} 360 940 0 0 {name=l55 lab=channel_rref}
C {lab_pin.sym} 640 900 0 1 {name=l56 lab=channel_vout}
C {lab_pin.sym} 360 980 0 0 {name=l57 lab=channel_clk}
C {lab_pin.sym} 360 1000 0 0 {name=l58 lab=channel_cmp_en}
C {lab_pin.sym} 640 1000 0 1 {name=l59 lab=channel_cmp}
C {lab_pin.sym} 360 1020 0 0 {name=l60 lab=channel_trim4}
C {lab_pin.sym} 360 1040 0 0 {name=l61 lab=channel_trim3}
C {lab_pin.sym} 360 1060 0 0 {name=l62 lab=channel_trim2}
C {lab_pin.sym} 360 1080 0 0 {name=l63 lab=channel_trim1}
C {lab_pin.sym} 360 1100 0 0 {name=l64 lab=channel_trim0}
C {lab_pin.sym} 360 1120 0 0 {name=l65 lab=channel_half}
C {lab_pin.sym} 360 1140 0 0 {name=l66 lab=channel_sel_ref}
