// sg13g2 cells: behavioural models with delays
`timescale 1ns / 1fs

// Delays are the slower edge of the typical library (1.2 V, 25 C) at 0.1 ns slew and 5 fF, times 1.5
// as an estimate for VOUTC at 1.0 V. Each instance is given its own skew of up to 2 %, fixed by its
// name, as two drawn cells differ: two equal delays in a cross-coupled pair would ring forever in an
// event simulator, where the real pair leaves its metastable state.
package sg13g2_timing;
  function automatic real skewed(input string path, input real delay_ns);
    int unsigned hash;
    hash = 32'd2166136261;
    for (int i = 0; i < path.len(); i++) hash = (hash ^ path[i]) * 32'd16777619;
    return delay_ns * (1.0 + 0.02 * ((hash % 1001) / 500.0 - 1.0));
  endfunction
endpackage

module sg13g2_inv_1 (output Y, input A);
  real t_rise, t_fall;
  initial begin t_rise = sg13g2_timing::skewed($sformatf("%m"), 0.083); t_fall = t_rise; end
  assign #(t_rise, t_fall) Y = ~A;
endmodule

module sg13g2_buf_1 (output X, input A);
  real t_rise, t_fall;
  initial begin t_rise = sg13g2_timing::skewed($sformatf("%m"), 0.144); t_fall = t_rise; end
  assign #(t_rise, t_fall) X = A;
endmodule

module sg13g2_nand2_1 (output Y, input A, B);
  real t_rise, t_fall;
  initial begin t_rise = sg13g2_timing::skewed($sformatf("%m"), 0.101); t_fall = sg13g2_timing::skewed($sformatf("%m"), 0.119); end
  assign #(t_rise, t_fall) Y = ~(A & B);
endmodule

module sg13g2_nand2b_1 (output Y, input A_N, B);
  real t_rise, t_fall;
  initial begin t_rise = sg13g2_timing::skewed($sformatf("%m"), 0.146); t_fall = sg13g2_timing::skewed($sformatf("%m"), 0.168); end
  assign #(t_rise, t_fall) Y = ~(~A_N & B);
endmodule

module sg13g2_nand3_1 (output Y, input A, B, C);
  real t_rise, t_fall;
  initial begin t_rise = sg13g2_timing::skewed($sformatf("%m"), 0.114); t_fall = sg13g2_timing::skewed($sformatf("%m"), 0.162); end
  assign #(t_rise, t_fall) Y = ~(A & B & C);
endmodule

module sg13g2_nand3b_1 (output Y, input A_N, B, C);
  real t_rise, t_fall;
  initial begin t_rise = sg13g2_timing::skewed($sformatf("%m"), 0.150); t_fall = sg13g2_timing::skewed($sformatf("%m"), 0.198); end
  assign #(t_rise, t_fall) Y = ~(~A_N & B & C);
endmodule

module sg13g2_nor2_1 (output Y, input A, B);
  real t_rise, t_fall;
  initial begin t_rise = sg13g2_timing::skewed($sformatf("%m"), 0.135); t_fall = sg13g2_timing::skewed($sformatf("%m"), 0.096); end
  assign #(t_rise, t_fall) Y = ~(A | B);
endmodule

module sg13g2_nor2b_1 (output Y, input A, B_N);
  real t_rise, t_fall;
  initial begin t_rise = sg13g2_timing::skewed($sformatf("%m"), 0.194); t_fall = sg13g2_timing::skewed($sformatf("%m"), 0.153); end
  assign #(t_rise, t_fall) Y = ~(A | ~B_N);
endmodule

module sg13g2_nor3_1 (output Y, input A, B, C);
  real t_rise, t_fall;
  initial begin t_rise = sg13g2_timing::skewed($sformatf("%m"), 0.207); t_fall = sg13g2_timing::skewed($sformatf("%m"), 0.107); end
  assign #(t_rise, t_fall) Y = ~(A | B | C);
endmodule

module sg13g2_nor4_1 (output Y, input A, B, C, D);
  real t_rise, t_fall;
  initial begin t_rise = sg13g2_timing::skewed($sformatf("%m"), 0.284); t_fall = sg13g2_timing::skewed($sformatf("%m"), 0.114); end
  assign #(t_rise, t_fall) Y = ~(A | B | C | D);
endmodule

module sg13g2_and2_1 (output X, input A, B);
  real t_rise, t_fall;
  initial begin t_rise = sg13g2_timing::skewed($sformatf("%m"), 0.171); t_fall = sg13g2_timing::skewed($sformatf("%m"), 0.162); end
  assign #(t_rise, t_fall) X = A & B;
endmodule

module sg13g2_and3_1 (output X, input A, B, C);
  real t_rise, t_fall;
  initial begin t_rise = sg13g2_timing::skewed($sformatf("%m"), 0.219); t_fall = sg13g2_timing::skewed($sformatf("%m"), 0.177); end
  assign #(t_rise, t_fall) X = A & B & C;
endmodule

module sg13g2_or2_1 (output X, input A, B);
  real t_rise, t_fall;
  initial begin t_rise = sg13g2_timing::skewed($sformatf("%m"), 0.158); t_fall = sg13g2_timing::skewed($sformatf("%m"), 0.201); end
  assign #(t_rise, t_fall) X = A | B;
endmodule

module sg13g2_a21o_1 (output X, input A1, A2, B1);
  real t_rise, t_fall;
  initial begin t_rise = sg13g2_timing::skewed($sformatf("%m"), 0.197); t_fall = sg13g2_timing::skewed($sformatf("%m"), 0.215); end
  assign #(t_rise, t_fall) X = (A1 & A2) | B1;
endmodule

module sg13g2_o21ai_1 (output Y, input A1, A2, B1);
  real t_rise, t_fall;
  initial begin t_rise = sg13g2_timing::skewed($sformatf("%m"), 0.186); t_fall = sg13g2_timing::skewed($sformatf("%m"), 0.138); end
  assign #(t_rise, t_fall) Y = ~((A1 | A2) & B1);
endmodule
