// Fill cell: rails, wells and taps only.
module mcml_fill_2 ();
endmodule
