"""Layout primitives that write Magic Tcl"""
