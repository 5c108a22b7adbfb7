// Filler cell, 8 sites wide, with no logic.
module ahv_fill_8 ();
endmodule
