"""jaggedpin: sky130 standard cells characterised from their own layouts with ngspice."""
