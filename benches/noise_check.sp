attenuator noise check: a matched pi pad in place of lna, from the noise bench's source and figure
.include models.spice
.include design.spice
.include point.spice

* pi pad of loss_db, matched to rsource on both sides
.param ratio={pwr(10, loss_db/20)}
Rshunt1 p1 0 {rsource*(ratio+1)/(ratio-1)}
Rseries p1 p2 {rsource*(ratio*ratio-1)/(2*ratio)}
Rshunt2 p2 0 {rsource*(ratio+1)/(ratio-1)}

.include noisefigure.spice
.end
