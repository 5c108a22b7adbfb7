// Filler cell, 2 sites wide, with no logic.
module ahv_fill_2 ();
endmodule
