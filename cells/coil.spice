* output network coils, Lck and L0

* Each coil is an ideal inductor in series with half its 2.6 GHz loss (its DC resistance), shunted by the resistance that makes its Q exactly 10 at 2.6 GHz.
.subckt coil FEED1 FEED2 SERIES1 SERIES2
.param omega={2*3.141592653589793*2.6e9}
.param lfeed=1.7n
.param lseries=2n
.param xfeed={omega*lfeed}
.param xseries={omega*lseries}
.param rfeed={xfeed/20}
.param rseries={xseries/20}

* dc feed Lck
lfeed FEED1 feed {lfeed}
rfeed feed FEED2 {rfeed}
rfeedshunt FEED1 FEED2 {10*(rfeed*rfeed+xfeed*xfeed)/(xfeed-10*rfeed)}

* series resonator L0
lseries SERIES1 series {lseries}
rseries series SERIES2 {rseries}
rseriesshunt SERIES1 SERIES2 {10*(rseries*rseries+xseries*xseries)/(xseries-10*rseries)}
.ends coil
