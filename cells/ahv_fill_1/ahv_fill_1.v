// Filler cell, 1 sites wide, with no logic.
module ahv_fill_1 ();
endmodule
