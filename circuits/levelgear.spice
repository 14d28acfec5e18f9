* ------------------------------------------------------------------------
* levelgear.spice   levelgear analog top with logic-side buffers
* ------------------------------------------------------------------------

* Ports ending in _l face the logic. Control inputs pass through kit
* buffers, and the detector and divider outputs drive the logic through
* kit buffers, as placed next to the standard-cell block.

.subckt levelgear ref_in clk_out clk_fb_l win_l rise_l seq_l
+ both_edges_l narrow_l enable_l code2_l code1_l code0_l
+ band3_l band2_l band1_l band0_l p4_l p3_l p2_l p1_l p0_l
+ preset1_l preset0_l preset_en_l vdd vss

* ---------------------------------------------------------------- blocks
xbias   ibn_cp ibn_ring ibn_win ibp_amp v_lo v_mid v_hi vdd vss bias
xpfd    ref_in fb both_edges up upb dn dnb vdd vss pfd
xwindow up dn ref_in fb ibn_win win rise seq vdd vss window
xcp     up upb dn dnb code2 code1 code0 narrow enable ibn_cp ibp_amp vctrl vdd vss cp
xlf     vctrl narrow preset1 preset0 preset_en v_lo v_mid v_hi vdd vss lf
xring   vctrl band3 band2 band1 band0 ibn_ring preset_en ck ckb vdd vss ring
xdiv    ck p4 p3 p2 p1 p0 fb vdd vss div
xobuf   ck ckb clk_out vdd vss obuf

* ---------------------------------------------------------------- logic to analog
xb_both    both_edges_l vss vss vdd vdd both_edges sky130_fd_sc_hd__buf_2
xb_narrow  narrow_l     vss vss vdd vdd narrow     sky130_fd_sc_hd__buf_2
xb_enable  enable_l     vss vss vdd vdd enable     sky130_fd_sc_hd__buf_2
xb_code2   code2_l      vss vss vdd vdd code2      sky130_fd_sc_hd__buf_2
xb_code1   code1_l      vss vss vdd vdd code1      sky130_fd_sc_hd__buf_2
xb_code0   code0_l      vss vss vdd vdd code0      sky130_fd_sc_hd__buf_2
xb_band3   band3_l      vss vss vdd vdd band3      sky130_fd_sc_hd__buf_2
xb_band2   band2_l      vss vss vdd vdd band2      sky130_fd_sc_hd__buf_2
xb_band1   band1_l      vss vss vdd vdd band1      sky130_fd_sc_hd__buf_2
xb_band0   band0_l      vss vss vdd vdd band0      sky130_fd_sc_hd__buf_2
xb_p4      p4_l         vss vss vdd vdd p4         sky130_fd_sc_hd__buf_2
xb_p3      p3_l         vss vss vdd vdd p3         sky130_fd_sc_hd__buf_2
xb_p2      p2_l         vss vss vdd vdd p2         sky130_fd_sc_hd__buf_2
xb_p1      p1_l         vss vss vdd vdd p1         sky130_fd_sc_hd__buf_2
xb_p0      p0_l         vss vss vdd vdd p0         sky130_fd_sc_hd__buf_2
xb_preset1 preset1_l    vss vss vdd vdd preset1    sky130_fd_sc_hd__buf_2
xb_preset0 preset0_l    vss vss vdd vdd preset0    sky130_fd_sc_hd__buf_2
xb_preset  preset_en_l  vss vss vdd vdd preset_en  sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- analog to logic
xb_fb      fb   vss vss vdd vdd clk_fb_l sky130_fd_sc_hd__buf_2
xb_win     win  vss vss vdd vdd win_l    sky130_fd_sc_hd__buf_2
xb_rise    rise vss vss vdd vdd rise_l   sky130_fd_sc_hd__buf_2
xb_seq     seq  vss vss vdd vdd seq_l    sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- wire estimates
cw_ref_in     ref_in     vss 12f
cw_fb         fb         vss 8f
cw_ck         ck         vss 6f
cw_ckb        ckb        vss 6f
cw_up         up         vss 4f
cw_upb        upb        vss 4f
cw_dn         dn         vss 4f
cw_dnb        dnb        vss 4f
cw_win        win        vss 3f
cw_rise       rise       vss 3f
cw_seq        seq        vss 3f
cw_ibn_cp     ibn_cp     vss 5f
cw_ibn_ring   ibn_ring   vss 5f
cw_ibn_win    ibn_win    vss 5f
cw_ibp_amp    ibp_amp    vss 5f
cw_v_lo       v_lo       vss 5f
cw_v_mid      v_mid      vss 5f
cw_v_hi       v_hi       vss 5f
cw_both_edges both_edges vss 4f
cw_narrow     narrow     vss 8f
cw_enable     enable     vss 4f
cw_code2      code2      vss 4f
cw_code1      code1      vss 4f
cw_code0      code0      vss 4f
cw_band3      band3      vss 6f
cw_band2      band2      vss 6f
cw_band1      band1      vss 6f
cw_band0      band0      vss 6f
cw_p4         p4         vss 4f
cw_p3         p3         vss 4f
cw_p2         p2         vss 4f
cw_p1         p1         vss 4f
cw_p0         p0         vss 4f
cw_preset1    preset1    vss 4f
cw_preset0    preset0    vss 4f
cw_preset_en  preset_en  vss 4f
.ends levelgear
