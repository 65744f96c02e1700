* ingate column

.subckt ingate anode0 anode1 anode2 anode3 anode4 anode5 anode6 anode7
+ vq vrst vref vtrim_hi vtrim_lo vtransfer nbias window clk
+ code0 code1 code2 code3 code4 rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7 rst_ref
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 win_en compare
+ col ref_out decision vdd vss

* pixels
xquad0 anode0 anode1 anode2 anode3 vq win rst0_b rst1_b rst2_b rst3_b
+ sel0_b sel1_b sel2_b sel3_b vrst col preset transfer vdd vss pixel_quad
xquad1 anode4 anode5 anode6 anode7 vq win rst4_b rst5_b rst6_b rst7_b
+ sel4_b sel5_b sel6_b sel7_b vrst col preset transfer vdd vss pixel_quad

* readout
xsink col ref_out nbias vss column_sink
xreference vref rst_ref_b ref_out vdd vss reference_follower
xcomparator col ref_out compare_b outp outn vdd vss comparator

* window level
xbias nbias pbias vdd vss bias
xstring vtrim_hi vtrim_lo code4_b code3_b code2_b code1_b code0_b tap vdd vss trim_string
xbuffer tap vwl pbias vdd vss level_buffer
xdriver window win_en_b vwl win vdd vss window_driver

* bucket transfer level and preset
* The preset follows the clock while the windows run and stays high while
* they are stopped. win_en changes only at a clock rise, so no refill is cut.
xtransfer vtransfer pbias transfer vdd vss transfer_level
xpreset clk win_en_b vss vss vdd vdd preset sky130_fd_sc_hd__nand2b_1

* controller buffers
xbuffer_code0 code0 vss vss vdd vdd code0_b sky130_fd_sc_hd__buf_1
xbuffer_code1 code1 vss vss vdd vdd code1_b sky130_fd_sc_hd__buf_1
xbuffer_code2 code2 vss vss vdd vdd code2_b sky130_fd_sc_hd__buf_1
xbuffer_code3 code3 vss vss vdd vdd code3_b sky130_fd_sc_hd__buf_1
xbuffer_code4 code4 vss vss vdd vdd code4_b sky130_fd_sc_hd__buf_1
xbuffer_rst0 rst0 vss vss vdd vdd rst0_b sky130_fd_sc_hd__buf_1
xbuffer_rst1 rst1 vss vss vdd vdd rst1_b sky130_fd_sc_hd__buf_1
xbuffer_rst2 rst2 vss vss vdd vdd rst2_b sky130_fd_sc_hd__buf_1
xbuffer_rst3 rst3 vss vss vdd vdd rst3_b sky130_fd_sc_hd__buf_1
xbuffer_rst4 rst4 vss vss vdd vdd rst4_b sky130_fd_sc_hd__buf_1
xbuffer_rst5 rst5 vss vss vdd vdd rst5_b sky130_fd_sc_hd__buf_1
xbuffer_rst6 rst6 vss vss vdd vdd rst6_b sky130_fd_sc_hd__buf_1
xbuffer_rst7 rst7 vss vss vdd vdd rst7_b sky130_fd_sc_hd__buf_1
xbuffer_rst_ref rst_ref vss vss vdd vdd rst_ref_b sky130_fd_sc_hd__buf_1
xbuffer_sel0 sel0 vss vss vdd vdd sel0_b sky130_fd_sc_hd__buf_1
xbuffer_sel1 sel1 vss vss vdd vdd sel1_b sky130_fd_sc_hd__buf_1
xbuffer_sel2 sel2 vss vss vdd vdd sel2_b sky130_fd_sc_hd__buf_1
xbuffer_sel3 sel3 vss vss vdd vdd sel3_b sky130_fd_sc_hd__buf_1
xbuffer_sel4 sel4 vss vss vdd vdd sel4_b sky130_fd_sc_hd__buf_1
xbuffer_sel5 sel5 vss vss vdd vdd sel5_b sky130_fd_sc_hd__buf_1
xbuffer_sel6 sel6 vss vss vdd vdd sel6_b sky130_fd_sc_hd__buf_1
xbuffer_sel7 sel7 vss vss vdd vdd sel7_b sky130_fd_sc_hd__buf_1
xbuffer_win_en win_en vss vss vdd vdd win_en_b sky130_fd_sc_hd__buf_1
xbuffer_compare compare vss vss vdd vdd compare_b sky130_fd_sc_hd__buf_1
xbuffer_decision outp vss vss vdd vdd decision sky130_fd_sc_hd__buf_1

* The reference line's load matches the column line's for the comparator's
* kickback, which moves the offset by about 1 mV a fF: 43 fF nulls the mean
* offset with the follower pair within 0.2 mV at tt, ss_cold, ff_hot and ss,
* 1.9 V, 0 C. rst_ref's wire is an estimate.
Cref_wire ref_out vss 43f
Crst_ref_wire rst_ref_b vss 5f
.ends
