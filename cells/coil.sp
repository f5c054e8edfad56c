* lumped coil, series l and r with the q given at f0
.subckt coil a b l=5n q=10 f0=2.44g
l1 a loss {l}
r1 loss b {6.2831853*f0*l/q}
.ends coil
