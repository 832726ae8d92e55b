* core, schematic
.subckt core a b
.ends core
