`timescale 1ns/1ps
// pollen_sc__welltap: no logic function (physical-only cell)
module pollen_sc__welltap ();
endmodule
