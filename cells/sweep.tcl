# SWEEP POINTS
# Cell name, primitive proc, parameters in um. Each is one cell of
# signoff/prims.toml. A standalone ring holds one MOS unit as its contents.

set sweep {
    gt_ring_p_8x6        guardring {kind ptap box {8 6} unit {type nfet_01v8 w 1 l 1}}
    gt_ring_p_5x5_w1     guardring {kind ptap box {5 5} width 1 unit {type nfet_01v8 w 0.5 l 0.5}}
    gt_ring_n_8x6        guardring {kind nwell box {8 6} unit {type pfet_01v8 w 1 l 1}}
    gt_ring_n_5x5_w1     guardring {kind nwell box {5 5} width 1 unit {type pfet_01v8_lvt w 0.5 l 0.5}}
    gt_pair_n_w2l1_u2r1  pair {type nfet_01v8 w 2 l 1 units 2 rows 1}
    gt_pair_n_w4l2_u4r2  pair {type nfet_01v8 w 4 l 2 units 4 rows 2 style separate}
    gt_pair_n_w2l2_u4r3  pair {type nfet_01v8 w 2 l 2 units 4 rows 3}
    gt_pair_p_w2l1_u4r1  pair {type pfet_01v8 w 2 l 1 units 4 rows 1}
    gt_pair_p_w4l2_u2r2  pair {type pfet_01v8 w 4 l 2 units 2 rows 2}
    gt_pair_p_w1l4_u2r1  pair {type pfet_01v8 w 1 l 4 units 2 rows 1 style separate}
    gt_mirror_n_w2l2_1to1    mirror {type nfet_01v8 w 2 l 2 m 1 n 1}
    gt_mirror_n_w2l4_1to2    mirror {type nfet_01v8 w 2 l 4 m 1 n 2}
    gt_mirror_n_w2l2_1to4    mirror {type nfet_01v8 w 2 l 2 m 1 n 4}
    gt_mirror_n_w2l4_2to3    mirror {type nfet_01v8 w 2 l 4 m 2 n 3}
    gt_mirror_p_w4l2_1to1    mirror {type pfet_01v8 w 4 l 2 m 1 n 1}
    gt_mirror_p_w4l4_1to2    mirror {type pfet_01v8 w 4 l 4 m 1 n 2}
    gt_mirror_p_w4l2_1to4    mirror {type pfet_01v8 w 4 l 2 m 1 n 4}
    gt_mirror_p_w4l4_2to3    mirror {type pfet_01v8 w 4 l 4 m 2 n 3}
    gt_mirror_lvt_w10l2_1to1 mirror {type pfet_01v8_lvt w 10 l 2 m 1 n 1}
    gt_mirror_lvt_w10l2_1to4 mirror {type pfet_01v8_lvt w 10 l 2 m 1 n 4}
    gt_row_n_w1l1_2x3           row   {type nfet_01v8 w 1 l 1 units {2 2 2}}
    gt_row_p_w2l1_odd           row   {type pfet_01v8 w 2 l 1 units {2 3 2} gates {1 2 1}}
    gt_row_lvt_w20l16_copies    row   {type pfet_01v8_lvt w 20 l 16 units {2 2 2 2 2 2 2 2 2} gates {1 1 2 1 1 1 1 1 1}}
    gt_row_lvt_w20l16_cascodes  row   {type pfet_01v8_lvt w 20 l 16 units {2 2 2 2} sources {1 2 3 4}}
    gt_row_n_w042l4_clamp       row   {type nfet_01v8 w 0.42 l 4 units {1 4}}
    gt_group_n_w1l1_3x3         group {type nfet_01v8 w 1 l 1 units {1 4 4} rows 3}
    gt_group_p_w1l1_2x4         group {type pfet_01v8 w 1 l 1 units {2 2 2 2} rows 2 beside {2}}
    gt_group_n_w05l4_converters group {type nfet_01v8 w 0.5 l 4 units {4 4 4 4} rows 2 beside {4 16} gates {1 2 3 1 4 1} sources {1 1 1 1 2 1}}
    gt_switch_n_w10l015         mos_switch {type nfet_01v8 w 10 l 0.15}
    gt_switch_n_w042l015        mos_switch {type nfet_01v8 w 0.42 l 0.15}
    gt_switch_n_w084l015        mos_switch {type nfet_01v8 w 0.84 l 0.15}
    gt_switch_n_w168l015        mos_switch {type nfet_01v8 w 1.68 l 0.15}
    gt_switch_n_w336l015        mos_switch {type nfet_01v8 w 3.36 l 0.15}
    gt_switch_n_w672l015        mos_switch {type nfet_01v8 w 6.72 l 0.15}
    gt_switch_n_w1344l015       mos_switch {type nfet_01v8 w 13.44 l 0.15}
    gt_switch_n_w2688l015       mos_switch {type nfet_01v8 w 26.88 l 0.15}
    gt_switch_n_w5376l015       mos_switch {type nfet_01v8 w 53.76 l 0.15}
    gt_switch_p_w4l015          mos_switch {type pfet_01v8 w 4 l 0.15}
    gt_moscap_n_w1l1            moscap {type nfet_01v8 w 1 l 1}
    gt_moscap_p_w1l1            moscap {type pfet_01v8 w 1 l 1}
    gt_gate_inv_logic           gate {kind inverter n {{0.42 0.15}} p {{0.42 0.15}}}
    gt_gate_inv_sense           gate {kind inverter n {{0.42 1}} p {{1.68 0.15}}}
    gt_gate_inv_buffer          gate {kind inverter n {{0.84 0.15}} p {{1.68 0.15}}}
    gt_gate_nor3_latch          gate {kind nor3 n {{1.68 0.15} {0.42 0.15} {0.42 0.15}} p {{0.42 0.15} {0.42 0.15} {0.42 0.15}}}
    gt_gate_nor2_latch          gate {kind nor2 n {{0.42 0.15} {0.42 0.15}} p {{1.68 0.15} {1.68 0.15}}}
    gt_gate_andnot_latch        gate {kind andnot n {{0.42 0.15} {0.42 0.15} {0.42 0.15}} p {{0.42 0.15} {0.42 0.15} {0.42 0.15}}}
    gt_stack_p_w055l20_x4       gate {kind stack type pfet_01v8 w 0.55 l 20 count 4}
    gt_string_p_w1l5_3x2     resstring {segments {{pd 3 1 5} {pd 3 1 5}}}
    gt_string_x_w069l10_2x2  resstring {segments {{xpo 2 0.69 10} {xpo 2 0.69 10}}}
    gt_string_px_ratio197    resstring {segments {{pd 4 1 5} {xpo 1 0.69 0.635}}}
    gt_string_px_tcpair      resstring {segments {{pd 2 1 5} {xpo 1 0.69 0.625}}}
    gt_string_h_w035l20_2x2  resstring {segments {{hpo 2 0.35 20} {hpo 2 0.35 20}}}
    gt_string_hx_tcpair      resstring {segments {{hpo 1 0.35 30.58} {xpo 1 0.69 10}}}
    gt_cap_b3_base2_u4       caparray {bits 3 base 2 unit 4}
    gt_cap_b5_base4_u3       caparray {bits 5 base 4 unit 3}
    gt_cap_b7_base16_u4      caparray {bits 7 base 16 unit 4}
    gt_cap_b7_base68_u315    caparray {bits 7 base 68 unit 3.15}
    gt_cap_b8_base10_u25     caparray {bits 8 base 10 unit 2.5}
    gt_cap_b8_base10_u27     caparray {bits 8 base 10 unit 2.7}
}
