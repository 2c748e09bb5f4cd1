"""Views written from the built layout: LEF, CDL, Verilog."""
