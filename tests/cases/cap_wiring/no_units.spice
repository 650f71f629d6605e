* Two groups of a small array, values set for the test
.subckt small TOP BASE B0 B1 VSS
Cw0 B0 B1 1e-15
Cw1 B0 TOP 2e-15
Cw2 B0 VSS 0.5e-15
Cw3 B0 untied_substrate 1.5e-15
Cw4 B1 TOP 6e-15
Cw5 B1 BASE 0.25e-15
.ends small
