"""hopline: sizing tool for active-inductor oscillators on IHP SG13G2."""
