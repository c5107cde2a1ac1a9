"""komring: 3.0 to 5.0 GHz integer-N ring PLL on ASAP7 (benches, measurements, loop model)."""
