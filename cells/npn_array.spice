* npn_array: 3x3 common centroid, 1x unit in the centre
.subckt npn_array q1 q8 vss

* centre unit
xcentre q1 q1 vss vss npn13G2 Nx=1   ; 1x diode

* ring of eight
xring1 q8 q8 vss vss npn13G2 Nx=1   ; 8x diode unit
xring2 q8 q8 vss vss npn13G2 Nx=1   ; 8x diode unit
xring3 q8 q8 vss vss npn13G2 Nx=1   ; 8x diode unit
xring4 q8 q8 vss vss npn13G2 Nx=1   ; 8x diode unit
xring5 q8 q8 vss vss npn13G2 Nx=1   ; 8x diode unit
xring6 q8 q8 vss vss npn13G2 Nx=1   ; 8x diode unit
xring7 q8 q8 vss vss npn13G2 Nx=1   ; 8x diode unit
xring8 q8 q8 vss vss npn13G2 Nx=1   ; 8x diode unit

.ends npn_array
