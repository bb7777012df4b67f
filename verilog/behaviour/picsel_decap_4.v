// Decoupling capacitor between VDD and VSS, with no logic.
`timescale 1ns/10ps
`celldefine
module picsel_decap_4 ();

endmodule
`endcelldefine
