// Well and substrate tie cell, with no logic.
module ahv_tap_1 ();
endmodule
