* other, schematic
.subckt other a b
.ends other
