* static controller inputs

* The code, resets and selects come from the bench through 50 Ohm into the
* column's buffers, where a bench needs no trim.
Rcode0 code0_source code0 50
Rcode1 code1_source code1 50
Rcode2 code2_source code2 50
Rcode3 code3_source code3 50
Rcode4 code4_source code4 50
Vcode0 code0_source 0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
Vcode1 code1_source 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vcode2 code2_source 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
Vcode3 code3_source 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
Vcode4 code4_source 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
Rrst0 reset_source rst0 50
Rrst1 reset_source rst1 50
Rrst2 reset_source rst2 50
Rrst3 reset_source rst3 50
Rrst4 reset_source rst4 50
Rrst5 reset_source rst5 50
Rrst6 reset_source rst6 50
Rrst7 reset_source rst7 50
Rrst_ref reset_source rst_ref 50
Rsel0 select0_source sel0 50
Rsel1 0 sel1 50
Rsel2 0 sel2 50
Rsel3 0 sel3 50
Rsel4 0 sel4 50
Rsel5 0 sel5 50
Rsel6 0 sel6 50
Rsel7 0 sel7 50
Rwin_en win_en_source win_en 50
Rcompare compare_source compare 50
Vwin_en win_en_source 0 {vdd}
