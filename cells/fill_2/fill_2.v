`timescale 1ns/1ps
// pollen_sc__fill_2: no logic function (physical-only cell)
module pollen_sc__fill_2 ();
endmodule
