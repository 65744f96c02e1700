// ingate column model
`timescale 1ns / 1ps

module ingate #(
  parameter int NOISE_SEED = 20261220
) (
  input  real  anode0,
  input  real  anode1,
  input  real  anode2,
  input  real  anode3,
  input  real  anode4,
  input  real  anode5,
  input  real  anode6,
  input  real  anode7,
  input  real  vq,
  input  real  vrst,
  input  real  vref,
  input  real  vtrim_hi,
  input  real  vtrim_lo,
  input  real  vtransfer,
  input  real  nbias,
  input  real  vdd,
  input  real  vss,
  input  logic window,
  input  logic clk,
  input  logic code0,
  input  logic code1,
  input  logic code2,
  input  logic code3,
  input  logic code4,
  input  logic rst0,
  input  logic rst1,
  input  logic rst2,
  input  logic rst3,
  input  logic rst4,
  input  logic rst5,
  input  logic rst6,
  input  logic rst7,
  input  logic rst_ref,
  input  logic sel0,
  input  logic sel1,
  input  logic sel2,
  input  logic sel3,
  input  logic sel4,
  input  logic sel5,
  input  logic sel6,
  input  logic sel7,
  input  logic win_en,
  input  logic compare,
  output real  col,
  output real  ref_out,
  output logic decision
);
  real  tap, vwl, win;
  logic preset;
  real  follower0, follower1, follower2, follower3, follower4, follower5, follower6, follower7;
  real  counted0, counted1, counted2, counted3, counted4, counted5, counted6, counted7, counted;

  // bucket preset, high with the clock and while the windows are stopped
  assign preset = clk === 1'b1 || win_en !== 1'b1;

  // pixels
  pixel pixel0 (.anode(anode0), .win(win), .rst(rst0), .sel(sel0), .preset(preset), .vrst(vrst),
                .vdd(vdd), .follower(follower0), .counted(counted0));
  pixel pixel1 (.anode(anode1), .win(win), .rst(rst1), .sel(sel1), .preset(preset), .vrst(vrst),
                .vdd(vdd), .follower(follower1), .counted(counted1));
  pixel pixel2 (.anode(anode2), .win(win), .rst(rst2), .sel(sel2), .preset(preset), .vrst(vrst),
                .vdd(vdd), .follower(follower2), .counted(counted2));
  pixel pixel3 (.anode(anode3), .win(win), .rst(rst3), .sel(sel3), .preset(preset), .vrst(vrst),
                .vdd(vdd), .follower(follower3), .counted(counted3));
  pixel pixel4 (.anode(anode4), .win(win), .rst(rst4), .sel(sel4), .preset(preset), .vrst(vrst),
                .vdd(vdd), .follower(follower4), .counted(counted4));
  pixel pixel5 (.anode(anode5), .win(win), .rst(rst5), .sel(sel5), .preset(preset), .vrst(vrst),
                .vdd(vdd), .follower(follower5), .counted(counted5));
  pixel pixel6 (.anode(anode6), .win(win), .rst(rst6), .sel(sel6), .preset(preset), .vrst(vrst),
                .vdd(vdd), .follower(follower6), .counted(counted6));
  pixel pixel7 (.anode(anode7), .win(win), .rst(rst7), .sel(sel7), .preset(preset), .vrst(vrst),
                .vdd(vdd), .follower(follower7), .counted(counted7));

  // readout
  column_sink #(.SEED(NOISE_SEED)) sink (
    .follower0(follower0), .follower1(follower1), .follower2(follower2), .follower3(follower3),
    .follower4(follower4), .follower5(follower5), .follower6(follower6), .follower7(follower7),
    .sel({sel7, sel6, sel5, sel4, sel3, sel2, sel1, sel0}), .compare(compare), .col(col)
  );

  reference_follower reference (.vref(vref), .rst(rst_ref), .ref_out(ref_out));

  comparator comparator (.inp(col), .inn(ref_out), .clk(compare), .decision(decision));

  // window level
  trim_string \string  (
    .vtrim_hi(vtrim_hi), .vtrim_lo(vtrim_lo), .code({code4, code3, code2, code1, code0}), .tap(tap)
  );

  assign counted = counted0 + counted1 + counted2 + counted3 + counted4 + counted5 + counted6 + counted7;

  level_buffer buffer (.tap(tap), .counted(counted), .vwl(vwl));

  window_driver driver (.window(window), .win_en(win_en), .vwl(vwl), .vdd(vdd), .win(win));
endmodule
