// Filler cell, 4 sites wide, with no logic.
module ahv_fill_4 ();
endmodule
