The reference layout without the `port make` after `label in`: Magic's cell has no input port, so it cannot be wired in. The GDS still carries the text label in (only the pin shape goes), which KLayout's deck reads as the net's name, so KLayout must still match; netgen (Magic's port list) must name pin in.
