The reference netlist with Cs's plates swapped (`XCS cbot ctop`, the layout keeps ctop on the top plate): the bottom plate's parasitic would sit on the floating node. The circuit is symmetric, so both tools pair it by topology with six pins crossed; KLayout's check by pin names must name device CS and its plates, netgen its crossed pins.
