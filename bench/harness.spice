* tsuga-quad bench harness

* device, bench currents and trim code
.include drive.spice

* next-stage load
.include load.spice
