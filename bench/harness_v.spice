* tsuga-quad voltage-mode bench harness

* device, bench voltages and trim code
.include drive_v.spice

* next-stage load
.include load.spice
