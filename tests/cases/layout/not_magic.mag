* a SPICE file, not a layout
.end
