The reference netlist with S2 at w=5u (layout has 6u): one device property off, so KLayout and netgen LVS must each report errors >= 1 against the reference layout.
