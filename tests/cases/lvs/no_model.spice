* a card with one word and its sizes
.subckt no_model a
XM1 a w=1u
.ends no_model
