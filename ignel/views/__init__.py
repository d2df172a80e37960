"""Views written from the drawn leaves: LEF, CDL, Verilog."""
