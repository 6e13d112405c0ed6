// written by model/fit.py from the block runs at tt; make model-defaults rewrites it
  parameter real vcm = 0.958874 from (-inf:inf);  // quiescent in, out and far, V
  parameter real a0 = 463.259 from (0:inf);  // amplifier dc gain
  parameter real f1 = 237311 from (0:inf);  // amplifier first pole, Hz
  parameter real fz = 7.30264e+07 from (0:inf);  // amplifier zero, Hz
  parameter real f2 = 2.13353e+08 from (0:inf);  // amplifier second pole, Hz
  parameter real f3 = 2.13353e+08 from (0:inf);  // amplifier third pole, Hz
  parameter real slew_fall = 9.86032e+07 from (0:inf);  // falling slew at the first pole, V/s
  parameter real slew_rise = 1.08757e+08 from (0:inf);  // rising slew at the first pole, V/s
  parameter real slew_fall_lo = 6.68402e+07 from (0:inf);  // falling slew at the first pole, quarter gain, V/s
  parameter real out_low = 5.69635e-07 from (-inf:inf);  // lowest output, V
  parameter real out_high = 1.73337 from (-inf:inf);  // highest output, V
  parameter real soft = 0.02 from (0:inf);  // knee of the output range, V
  parameter real cf = 9.17026e-13 from (0:inf);  // feedback capacitance, F
  parameter real rf = 7.37834e+06 from (0:inf);  // feedback resistance at small signal, Ohm
  parameter real ilim_fall = 5.88243e-09 from (0:inf);  // rf current with out below in, A
  parameter real vrise = 0.0564076 from (0:inf);  // exponential knee of rf with out above in, V
  parameter real cf_lo = 3.66605e-12 from (0:inf);  // feedback capacitance, quarter gain, F
  parameter real rf_lo = 1.8446e+06 from (0:inf);  // feedback resistance at small signal, quarter gain, Ohm
  parameter real ilim_fall_lo = 2.34878e-08 from (0:inf);  // rf current with out below in, quarter gain, A
  parameter real cin = 4.92829e-13 from [0:inf);  // capacitance from in to ground, F
  parameter real cin_lo = 9.87409e-13 from [0:inf);  // capacitance from in to ground, quarter gain, F
  parameter real gmb = 0.00278969 from (0:inf);  // buffer transconductance, S
  parameter real ibuf = 0.000658189 from (0:inf);  // buffer output current limit, A
  parameter real gob = 0.000117467 from [0:inf);  // buffer output conductance, S
  parameter real cfar = 2.3094e-14 from [0:inf);  // capacitance from far to ground, F
  parameter real ca = 2.57369e-13 from [0:inf);  // capacitance from in to far, F
  parameter real cunit = 2.1805e-14 from (0:inf);  // injection unit, charge over pin swing, F
  parameter real idd = 0.00128687 from [0:inf);  // supply current, A
