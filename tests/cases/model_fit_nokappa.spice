* model_fit_nokappa.spice  Fit file without its kappa line
*==============================================================================
*---- preset and line ----
.param vst   = 0.392
.param dk0   = 3.999n   dk1  = 3.332n   dk2  = 2.777n   dk3  = 2.314n
.param dk4   = 1.928n   dk5  = 1.607n   dk6  = 1.339n   dk7  = 1.116n
.param dk8   = 0.930n   dk9  = 0.775n   dk10 = 0.6458n  dk11 = 0.5382n
.param dk12  = 0.4485n  dk13 = 0.3737n  dk14 = 0.3115n  dk15 = 0.2595n
.param tv2i  = 0.5n

*---- pump ----
.param qcp   = 57e-15
.param rt0   = 0.500    rt1  = 0.625    rt2  = 0.750    rt3  = 0.875
.param rt4   = 1.000    rt5  = 1.125    rt6  = 1.250    rt7  = 1.375
.param vclo  = 0.25     vchi = 0.44

*---- phase detector, lock detect, monitor ----
.param tofs  = 1p       tpr  = 40p
.param twe   = 35p      twl  = 35p
.param tlost = 4n

*---- fixed paths ----
.param dref  = 60p      dout = 40p      dout_fall = 40p
