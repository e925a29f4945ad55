* an element card of the schematic's own, which the writer does not take
.subckt own_element a b
R1 a b 1k
.ends own_element
