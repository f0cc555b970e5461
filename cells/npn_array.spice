* npn_array: groups qy and qx of eight units each, 4x4 checkerboard
.subckt npn_array qy qx vss

* The kit draws 10% of emitter area per unit, so the groups are equal and
* the ratio calibration compares them at equal density. The 1:8 density in
* measure comes from the PTAT copies.

* row 1: y x y x
xy1 qy qy vss vss npn13G2 Nx=1   ; group y unit
xx1 qx qx vss vss npn13G2 Nx=1   ; group x unit
xy2 qy qy vss vss npn13G2 Nx=1   ; group y unit
xx2 qx qx vss vss npn13G2 Nx=1   ; group x unit

* row 2: x y x y
xx3 qx qx vss vss npn13G2 Nx=1   ; group x unit
xy3 qy qy vss vss npn13G2 Nx=1   ; group y unit
xx4 qx qx vss vss npn13G2 Nx=1   ; group x unit
xy4 qy qy vss vss npn13G2 Nx=1   ; group y unit

* row 3: y x y x
xy5 qy qy vss vss npn13G2 Nx=1   ; group y unit
xx5 qx qx vss vss npn13G2 Nx=1   ; group x unit
xy6 qy qy vss vss npn13G2 Nx=1   ; group y unit
xx6 qx qx vss vss npn13G2 Nx=1   ; group x unit

* row 4: x y x y
xx7 qx qx vss vss npn13G2 Nx=1   ; group x unit
xy7 qy qy vss vss npn13G2 Nx=1   ; group y unit
xx8 qx qx vss vss npn13G2 Nx=1   ; group x unit
xy8 qy qy vss vss npn13G2 Nx=1   ; group y unit

.ends npn_array
