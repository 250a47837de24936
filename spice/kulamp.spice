* kulamp top level

.subckt kulamp vdda vssa inp out en gain1 gain0 chop iref

* Bias distribution
xbias vdda vssa en iref pbias pcasc nbias ncasc kulamp_bias

* Amplifier core
xota vdda vssa en chop inp fb out pbias pcasc nbias ncasc kulamp_ota

* Feedback string and gain select
xfbnet vdda vssa out fb gain1 gain0 kulamp_fbnet

.ends kulamp
