`timescale 1ns/1ps
// pollen_sc__decap_4: no logic function (physical-only cell)
module pollen_sc__decap_4 ();
endmodule
