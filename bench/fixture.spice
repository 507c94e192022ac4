* pin drive and loads of the channel on a fixed supply, shared by the transient benches
vdd vdd 0 {vdd}
.include drive.spice
