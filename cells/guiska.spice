.include guiska_macro.spice

* the drawn macro and the coil, whose centre tap lands on ct
.subckt guiska vdd vss din pol trim0 trim1 outp outn
xmacro vdd vss din pol trim0 trim1 outp outn lp ln ct guiska_macro
xcoil lp ln ct guiska_coil
.ends
