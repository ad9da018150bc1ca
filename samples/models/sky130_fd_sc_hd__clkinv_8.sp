* Two-piece output macromodel of sky130_fd_sc_hd__clkinv_8
* Written by balvane models (lib/subckt.tcl) from the stored fit 511f076f88899b22; do not edit.
* Fitted at tt_025C_1v80, 40 C, with sky130.lib.spice section tt and options reltol=1e-4
* Sample time 5 ps; f1 (HIGH) m = 10, f2 (LOW) m = 8
* Switching weights from 200 ohm to VSS and 200 ohm to VDD/2
* Weights for input pattern 010 at a bit time of 4 ns
* Input edges of 50 ps from 0 to 100%, starting each bit
.subckt sky130_fd_sc_hd__clkinv_8_mpilog Y VGND

* DELAYED OUTPUT
Edelay delay_in VGND Y VGND 2
Rsource delay_in delay_line 50
Tdelay delay_line VGND delayed VGND Z0=50 TD=5e-12
Rend delayed VGND 50

* SWITCHING WEIGHTS
Vw1 w1 VGND PWL(
+ 0 0.994455 3.99e-09 0.994455 3.995e-09 0.994455 4e-09 0.994455
+ 4.005e-09 0.997467 4.01e-09 0.766092 4.015e-09 0.570929 4.02e-09 0.399889
+ 4.025e-09 0.261803 4.03e-09 0.175518 4.035e-09 0.136208 4.04e-09 0.118941
+ 4.045e-09 0.116226 4.05e-09 0.118994 4.055e-09 -0.0161524 4.06e-09 -9.8926e-06
+ 4.065e-09 0.00250804 4.07e-09 0.00397642 4.075e-09 0.00503377 4.08e-09 0.00580417
+ 4.085e-09 0.0063681 4.09e-09 0.0067809 4.095e-09 0.00708383 4.1e-09 0.00730607
+ 4.105e-09 0.00746923 4.11e-09 0.00758857 4.115e-09 0.00767594 4.12e-09 0.00773968
+ 4.125e-09 0.00778612 4.13e-09 0.00781979 4.135e-09 0.00784412 4.14e-09 0.0078616
+ 4.145e-09 0.00787408 4.15e-09 0.00788292 4.155e-09 0.00788912 4.16e-09 0.0078934
+ 4.165e-09 0.00789631 4.17e-09 0.00789824 4.175e-09 0.00789948 4.18e-09 0.00790023
+ 4.185e-09 0.00790065 4.19e-09 0.00790085 4.195e-09 0.00790089 4.2e-09 0.00790083
+ 4.205e-09 0.00790071 4.21e-09 0.00790056 4.215e-09 0.0079004 4.22e-09 0.00790023
+ 4.225e-09 0.00790007 4.23e-09 0.00789991 4.235e-09 0.00789977 4.24e-09 0.00789965
+ 4.245e-09 0.00789953 4.25e-09 0.00789943 4.255e-09 0.00789934 4.26e-09 0.00789926
+ 4.265e-09 0.00789919 4.27e-09 0.00789913 4.275e-09 0.00789908 4.28e-09 0.00789904
+ 4.285e-09 0.007899 4.29e-09 0.00789897 4.295e-09 0.00789894 4.3e-09 0.00789891
+ 4.305e-09 0.00789889 4.31e-09 0.00789888 4.315e-09 0.00789886 4.32e-09 0.00789885
+ 4.325e-09 0.00789884 4.33e-09 0.00789883 4.335e-09 0.00789882 4.34e-09 0.00789881
+ 4.345e-09 0.00789881 4.35e-09 0.0078988 4.355e-09 0.0078988 4.36e-09 0.0078988
+ 4.365e-09 0.00789879 4.37e-09 0.00789879 4.375e-09 0.00789879 4.38e-09 0.00789879
+ 4.385e-09 0.00789879 4.39e-09 0.00789878 4.395e-09 0.00789878 4.4e-09 0.00789878
+ 4.405e-09 0.00789878 4.41e-09 0.00789878 4.415e-09 0.00789878 4.42e-09 0.00789878
+ 4.425e-09 0.00789878 4.43e-09 0.00789878 4.435e-09 0.00789878 4.44e-09 0.00789878
+ 4.445e-09 0.00789878 4.45e-09 0.00789878 4.455e-09 0.00789878 4.46e-09 0.00789878
+ 4.465e-09 0.00789878 4.47e-09 0.00789878 4.475e-09 0.00789878 4.48e-09 0.00789878
+ 4.485e-09 0.00789878 4.49e-09 0.00789878 4.495e-09 0.00789878 4.5e-09 0.00789878
+ 4.505e-09 0.00789878 4.51e-09 0.00789878 4.515e-09 0.00789878 4.52e-09 0.00789878
+ 4.525e-09 0.00789878 4.53e-09 0.00789878 4.535e-09 0.00789878 4.54e-09 0.00789878
+ 4.545e-09 0.00789878 4.55e-09 0.00789878 4.555e-09 0.00789878 4.56e-09 0.00789878
+ 4.565e-09 0.00789878 4.57e-09 0.00789878 4.575e-09 0.00789878 4.58e-09 0.00789878
+ 4.585e-09 0.00789878 4.59e-09 0.00789878 4.595e-09 0.00789878 4.6e-09 0.00789878
+ 4.605e-09 0.00789878 4.61e-09 0.00789878 4.615e-09 0.00789878 4.62e-09 0.00789878
+ 4.625e-09 0.00789878 4.63e-09 0.00789878 4.635e-09 0.00789878 4.64e-09 0.00789878
+ 4.645e-09 0.00789878 4.65e-09 0.00789878 4.655e-09 0.00789878 4.66e-09 0.00789878
+ 4.665e-09 0.00789878 4.67e-09 0.00789878 4.675e-09 0.00789878 4.68e-09 0.00789878
+ 4.685e-09 0.00789878 4.69e-09 0.00789878 4.695e-09 0.00789878 4.7e-09 0.00789878
+ 4.705e-09 0.00789878 4.71e-09 0.00789878 4.715e-09 0.00789878 4.72e-09 0.00789878
+ 4.725e-09 0.00789878 4.73e-09 0.00789878 4.735e-09 0.00789878 4.74e-09 0.00789878
+ 4.745e-09 0.00789878 4.75e-09 0.00789878 4.755e-09 0.00789878 4.76e-09 0.00789878
+ 4.765e-09 0.00789878 4.77e-09 0.00789878 4.775e-09 0.00789878 4.78e-09 0.00789878
+ 4.785e-09 0.00789878 4.79e-09 0.00789878 4.795e-09 0.00789878 4.8e-09 0.00789878
+ 4.805e-09 0.00789878 4.81e-09 0.00789878 4.815e-09 0.00789878 4.82e-09 0.00789878
+ 4.825e-09 0.00789878 4.83e-09 0.00789878 4.835e-09 0.00789878 4.84e-09 0.00789878
+ 4.845e-09 0.00789878 4.85e-09 0.00789878 4.855e-09 0.00789878 4.86e-09 0.00789878
+ 4.865e-09 0.00789878 4.87e-09 0.00789878 4.875e-09 0.00789878 4.88e-09 0.00789878
+ 4.885e-09 0.00789878 4.89e-09 0.00789878 4.895e-09 0.00789878 4.9e-09 0.00789878
+ 4.905e-09 0.00789878 4.91e-09 0.00789878 4.915e-09 0.00789878 4.92e-09 0.00789878
+ 4.925e-09 0.00789878 4.93e-09 0.00789878 4.935e-09 0.00789878 4.94e-09 0.00789878
+ 4.945e-09 0.00789878 4.95e-09 0.00789878 4.955e-09 0.00789878 4.96e-09 0.00789878
+ 4.965e-09 0.00789878 4.97e-09 0.00789878 4.975e-09 0.00789878 4.98e-09 0.00789878
+ 4.985e-09 0.00789878 4.99e-09 0.00789878 4.995e-09 0.00789878 5e-09 0.00789878
+ 7.99e-09 0.00789878 7.995e-09 0.00789878 8e-09 0.00789878 8.005e-09 -0.122609
+ 8.01e-09 -0.110941 8.015e-09 -0.116531 8.02e-09 -0.130569 8.025e-09 -0.13424
+ 8.03e-09 -0.0865362 8.035e-09 0.0510436 8.04e-09 0.268905 8.045e-09 0.509235
+ 8.05e-09 0.762256 8.055e-09 1.04445 8.06e-09 1.01214 8.065e-09 1.00432
+ 8.07e-09 1.00138 8.075e-09 0.999431 8.08e-09 0.99804 8.085e-09 0.997037
+ 8.09e-09 0.996315 8.095e-09 0.995795 8.1e-09 0.995421 8.105e-09 0.995152
+ 8.11e-09 0.994958 8.115e-09 0.994819 8.12e-09 0.994719 8.125e-09 0.994646
+ 8.13e-09 0.994594 8.135e-09 0.994557 8.14e-09 0.994529 8.145e-09 0.99451
+ 8.15e-09 0.994496 8.155e-09 0.994485 8.16e-09 0.994478 8.165e-09 0.994472
+ 8.17e-09 0.994468 8.175e-09 0.994465 8.18e-09 0.994463 8.185e-09 0.994461
+ 8.19e-09 0.99446 8.195e-09 0.994459 8.2e-09 0.994458 8.205e-09 0.994458
+ 8.21e-09 0.994457 8.215e-09 0.994457 8.22e-09 0.994456 8.225e-09 0.994456
+ 8.23e-09 0.994456 8.235e-09 0.994456 8.24e-09 0.994456 8.245e-09 0.994456
+ 8.25e-09 0.994456 8.255e-09 0.994455 8.26e-09 0.994455 8.265e-09 0.994455
+ 8.27e-09 0.994455 8.275e-09 0.994455 8.28e-09 0.994455 8.285e-09 0.994455
+ 8.29e-09 0.994455 8.295e-09 0.994455 8.3e-09 0.994455 8.305e-09 0.994455
+ 8.31e-09 0.994455 8.315e-09 0.994455 8.32e-09 0.994455 8.325e-09 0.994455
+ 8.33e-09 0.994455 8.335e-09 0.994455 8.34e-09 0.994455 8.345e-09 0.994455
+ 8.35e-09 0.994455 8.355e-09 0.994455 8.36e-09 0.994455 8.365e-09 0.994455
+ 8.37e-09 0.994455 8.375e-09 0.994455 8.38e-09 0.994455 8.385e-09 0.994455
+ 8.39e-09 0.994455 8.395e-09 0.994455 8.4e-09 0.994455 8.405e-09 0.994455
+ 8.41e-09 0.994455 8.415e-09 0.994455 8.42e-09 0.994455 8.425e-09 0.994455
+ 8.43e-09 0.994455 8.435e-09 0.994455 8.44e-09 0.994455 8.445e-09 0.994455
+ 8.45e-09 0.994455 8.455e-09 0.994455 8.46e-09 0.994455 8.465e-09 0.994455
+ 8.47e-09 0.994455 8.475e-09 0.994455 8.48e-09 0.994455 8.485e-09 0.994455
+ 8.49e-09 0.994455 8.495e-09 0.994455 8.5e-09 0.994455 8.505e-09 0.994455
+ 8.51e-09 0.994455 8.515e-09 0.994455 8.52e-09 0.994455 8.525e-09 0.994455
+ 8.53e-09 0.994455 8.535e-09 0.994455 8.54e-09 0.994455 8.545e-09 0.994455
+ 8.55e-09 0.994455 8.555e-09 0.994455 8.56e-09 0.994455 8.565e-09 0.994455
+ 8.57e-09 0.994455 8.575e-09 0.994455 8.58e-09 0.994455 8.585e-09 0.994455
+ 8.59e-09 0.994455 8.595e-09 0.994455 8.6e-09 0.994455 8.605e-09 0.994455
+ 8.61e-09 0.994455 8.615e-09 0.994455 8.62e-09 0.994455 8.625e-09 0.994455
+ 8.63e-09 0.994455 8.635e-09 0.994455 8.64e-09 0.994455 8.645e-09 0.994455
+ 8.65e-09 0.994455 8.655e-09 0.994455 8.66e-09 0.994455 8.665e-09 0.994455
+ 8.67e-09 0.994455 8.675e-09 0.994455 8.68e-09 0.994455 8.685e-09 0.994455
+ 8.69e-09 0.994455 8.695e-09 0.994455 8.7e-09 0.994455 8.705e-09 0.994455
+ 8.71e-09 0.994455 8.715e-09 0.994455 8.72e-09 0.994455 8.725e-09 0.994455
+ 8.73e-09 0.994455 8.735e-09 0.994455 8.74e-09 0.994455 8.745e-09 0.994455
+ 8.75e-09 0.994455 8.755e-09 0.994455 8.76e-09 0.994455 8.765e-09 0.994455
+ 8.77e-09 0.994455 8.775e-09 0.994455 8.78e-09 0.994455 8.785e-09 0.994455
+ 8.79e-09 0.994455 8.795e-09 0.994455 8.8e-09 0.994455 8.805e-09 0.994455
+ 8.81e-09 0.994455 8.815e-09 0.994455 8.82e-09 0.994455 8.825e-09 0.994455
+ 8.83e-09 0.994455 8.835e-09 0.994455 8.84e-09 0.994455 8.845e-09 0.994455
+ 8.85e-09 0.994455 8.855e-09 0.994455 8.86e-09 0.994455 8.865e-09 0.994455
+ 8.87e-09 0.994455 8.875e-09 0.994455 8.88e-09 0.994455 8.885e-09 0.994455
+ 8.89e-09 0.994455 8.895e-09 0.994455 8.9e-09 0.994455 8.905e-09 0.994455
+ 8.91e-09 0.994455 8.915e-09 0.994455 8.92e-09 0.994455 8.925e-09 0.994455
+ 8.93e-09 0.994455 8.935e-09 0.994455 8.94e-09 0.994455 8.945e-09 0.994455
+ 8.95e-09 0.994455 8.955e-09 0.994455 8.96e-09 0.994455 8.965e-09 0.994455
+ 8.97e-09 0.994455 8.975e-09 0.994455 8.98e-09 0.994455 8.985e-09 0.994455
+ 8.99e-09 0.994455 8.995e-09 0.994455 9e-09 0.994455
+ )
Vw2 w2 VGND PWL(
+ 0 0.00179136 3.99e-09 0.00179136 3.995e-09 0.00179136 4e-09 0.00179136
+ 4.005e-09 -0.159747 4.01e-09 -0.113974 4.015e-09 -0.0734808 4.02e-09 -0.042226
+ 4.025e-09 0.0213213 4.03e-09 0.15456 4.035e-09 0.348073 4.04e-09 0.565452
+ 4.045e-09 0.783414 4.05e-09 0.980926 4.055e-09 1.04779 4.06e-09 1.01288
+ 4.065e-09 1.00859 4.07e-09 1.00719 4.075e-09 1.0062 4.08e-09 1.00538
+ 4.085e-09 1.00468 4.09e-09 1.0041 4.095e-09 1.00362 4.1e-09 1.00322
+ 4.105e-09 1.00288 4.11e-09 1.0026 4.115e-09 1.00237 4.12e-09 1.00218
+ 4.125e-09 1.00202 4.13e-09 1.00189 4.135e-09 1.00178 4.14e-09 1.00169
+ 4.145e-09 1.00162 4.15e-09 1.00156 4.155e-09 1.00151 4.16e-09 1.00147
+ 4.165e-09 1.00143 4.17e-09 1.0014 4.175e-09 1.00138 4.18e-09 1.00136
+ 4.185e-09 1.00134 4.19e-09 1.00133 4.195e-09 1.00132 4.2e-09 1.00131
+ 4.205e-09 1.0013 4.21e-09 1.0013 4.215e-09 1.00129 4.22e-09 1.00129
+ 4.225e-09 1.00129 4.23e-09 1.00128 4.235e-09 1.00128 4.24e-09 1.00128
+ 4.245e-09 1.00128 4.25e-09 1.00128 4.255e-09 1.00127 4.26e-09 1.00127
+ 4.265e-09 1.00127 4.27e-09 1.00127 4.275e-09 1.00127 4.28e-09 1.00127
+ 4.285e-09 1.00127 4.29e-09 1.00127 4.295e-09 1.00127 4.3e-09 1.00127
+ 4.305e-09 1.00127 4.31e-09 1.00127 4.315e-09 1.00127 4.32e-09 1.00127
+ 4.325e-09 1.00127 4.33e-09 1.00127 4.335e-09 1.00127 4.34e-09 1.00127
+ 4.345e-09 1.00127 4.35e-09 1.00127 4.355e-09 1.00127 4.36e-09 1.00127
+ 4.365e-09 1.00127 4.37e-09 1.00127 4.375e-09 1.00127 4.38e-09 1.00127
+ 4.385e-09 1.00127 4.39e-09 1.00127 4.395e-09 1.00127 4.4e-09 1.00127
+ 4.405e-09 1.00127 4.41e-09 1.00127 4.415e-09 1.00127 4.42e-09 1.00127
+ 4.425e-09 1.00127 4.43e-09 1.00127 4.435e-09 1.00127 4.44e-09 1.00127
+ 4.445e-09 1.00127 4.45e-09 1.00127 4.455e-09 1.00127 4.46e-09 1.00127
+ 4.465e-09 1.00127 4.47e-09 1.00127 4.475e-09 1.00127 4.48e-09 1.00127
+ 4.485e-09 1.00127 4.49e-09 1.00127 4.495e-09 1.00127 4.5e-09 1.00127
+ 4.505e-09 1.00127 4.51e-09 1.00127 4.515e-09 1.00127 4.52e-09 1.00127
+ 4.525e-09 1.00127 4.53e-09 1.00127 4.535e-09 1.00127 4.54e-09 1.00127
+ 4.545e-09 1.00127 4.55e-09 1.00127 4.555e-09 1.00127 4.56e-09 1.00127
+ 4.565e-09 1.00127 4.57e-09 1.00127 4.575e-09 1.00127 4.58e-09 1.00127
+ 4.585e-09 1.00127 4.59e-09 1.00127 4.595e-09 1.00127 4.6e-09 1.00127
+ 4.605e-09 1.00127 4.61e-09 1.00127 4.615e-09 1.00127 4.62e-09 1.00127
+ 4.625e-09 1.00127 4.63e-09 1.00127 4.635e-09 1.00127 4.64e-09 1.00127
+ 4.645e-09 1.00127 4.65e-09 1.00127 4.655e-09 1.00127 4.66e-09 1.00127
+ 4.665e-09 1.00127 4.67e-09 1.00127 4.675e-09 1.00127 4.68e-09 1.00127
+ 4.685e-09 1.00127 4.69e-09 1.00127 4.695e-09 1.00127 4.7e-09 1.00127
+ 4.705e-09 1.00127 4.71e-09 1.00127 4.715e-09 1.00127 4.72e-09 1.00127
+ 4.725e-09 1.00127 4.73e-09 1.00127 4.735e-09 1.00127 4.74e-09 1.00127
+ 4.745e-09 1.00127 4.75e-09 1.00127 4.755e-09 1.00127 4.76e-09 1.00127
+ 4.765e-09 1.00127 4.77e-09 1.00127 4.775e-09 1.00127 4.78e-09 1.00127
+ 4.785e-09 1.00127 4.79e-09 1.00127 4.795e-09 1.00127 4.8e-09 1.00127
+ 4.805e-09 1.00127 4.81e-09 1.00127 4.815e-09 1.00127 4.82e-09 1.00127
+ 4.825e-09 1.00127 4.83e-09 1.00127 4.835e-09 1.00127 4.84e-09 1.00127
+ 4.845e-09 1.00127 4.85e-09 1.00127 4.855e-09 1.00127 4.86e-09 1.00127
+ 4.865e-09 1.00127 4.87e-09 1.00127 4.875e-09 1.00127 4.88e-09 1.00127
+ 4.885e-09 1.00127 4.89e-09 1.00127 4.895e-09 1.00127 4.9e-09 1.00127
+ 4.905e-09 1.00127 4.91e-09 1.00127 4.915e-09 1.00127 4.92e-09 1.00127
+ 4.925e-09 1.00127 4.93e-09 1.00127 4.935e-09 1.00127 4.94e-09 1.00127
+ 4.945e-09 1.00127 4.95e-09 1.00127 4.955e-09 1.00127 4.96e-09 1.00127
+ 4.965e-09 1.00127 4.97e-09 1.00127 4.975e-09 1.00127 4.98e-09 1.00127
+ 4.985e-09 1.00127 4.99e-09 1.00127 4.995e-09 1.00127 5e-09 1.00127
+ 7.99e-09 1.00127 7.995e-09 1.00127 8e-09 1.00127 8.005e-09 0.919701
+ 8.01e-09 0.711597 8.015e-09 0.521663 8.02e-09 0.347849 8.025e-09 0.19807
+ 8.03e-09 0.0908357 8.035e-09 0.0495034 8.04e-09 0.0418015 8.045e-09 0.028825
+ 8.05e-09 0.040005 8.055e-09 -0.0383436 8.06e-09 -0.00123943 8.065e-09 0.00127049
+ 8.07e-09 0.00135045 8.075e-09 0.00126418 8.08e-09 0.00122103 8.085e-09 0.00122602
+ 8.09e-09 0.00126079 8.095e-09 0.00131143 8.1e-09 0.00136789 8.105e-09 0.00142457
+ 8.11e-09 0.00147792 8.115e-09 0.00152637 8.12e-09 0.00156918 8.125e-09 0.0016063
+ 8.13e-09 0.00163803 8.135e-09 0.00166486 8.14e-09 0.00168735 8.145e-09 0.00170609
+ 8.15e-09 0.00172162 8.155e-09 0.00173443 8.16e-09 0.00174496 8.165e-09 0.00175359
+ 8.17e-09 0.00176065 8.175e-09 0.00176641 8.18e-09 0.00177111 8.185e-09 0.00177493
+ 8.19e-09 0.00177803 8.195e-09 0.00178056 8.2e-09 0.00178261 8.205e-09 0.00178427
+ 8.21e-09 0.00178562 8.215e-09 0.00178671 8.22e-09 0.00178759 8.225e-09 0.00178831
+ 8.23e-09 0.00178889 8.235e-09 0.00178936 8.24e-09 0.00178974 8.245e-09 0.00179005
+ 8.25e-09 0.0017903 8.255e-09 0.0017905 8.26e-09 0.00179067 8.265e-09 0.0017908
+ 8.27e-09 0.00179091 8.275e-09 0.001791 8.28e-09 0.00179107 8.285e-09 0.00179112
+ 8.29e-09 0.00179117 8.295e-09 0.00179121 8.3e-09 0.00179124 8.305e-09 0.00179126
+ 8.31e-09 0.00179128 8.315e-09 0.0017913 8.32e-09 0.00179131 8.325e-09 0.00179132
+ 8.33e-09 0.00179133 8.335e-09 0.00179133 8.34e-09 0.00179134 8.345e-09 0.00179135
+ 8.35e-09 0.00179135 8.355e-09 0.00179135 8.36e-09 0.00179135 8.365e-09 0.00179135
+ 8.37e-09 0.00179136 8.375e-09 0.00179136 8.38e-09 0.00179136 8.385e-09 0.00179136
+ 8.39e-09 0.00179136 8.395e-09 0.00179136 8.4e-09 0.00179136 8.405e-09 0.00179136
+ 8.41e-09 0.00179136 8.415e-09 0.00179136 8.42e-09 0.00179136 8.425e-09 0.00179136
+ 8.43e-09 0.00179136 8.435e-09 0.00179136 8.44e-09 0.00179136 8.445e-09 0.00179136
+ 8.45e-09 0.00179136 8.455e-09 0.00179136 8.46e-09 0.00179136 8.465e-09 0.00179136
+ 8.47e-09 0.00179136 8.475e-09 0.00179136 8.48e-09 0.00179136 8.485e-09 0.00179136
+ 8.49e-09 0.00179136 8.495e-09 0.00179136 8.5e-09 0.00179136 8.505e-09 0.00179136
+ 8.51e-09 0.00179136 8.515e-09 0.00179136 8.52e-09 0.00179136 8.525e-09 0.00179136
+ 8.53e-09 0.00179136 8.535e-09 0.00179136 8.54e-09 0.00179136 8.545e-09 0.00179136
+ 8.55e-09 0.00179136 8.555e-09 0.00179136 8.56e-09 0.00179136 8.565e-09 0.00179136
+ 8.57e-09 0.00179136 8.575e-09 0.00179136 8.58e-09 0.00179136 8.585e-09 0.00179136
+ 8.59e-09 0.00179136 8.595e-09 0.00179136 8.6e-09 0.00179136 8.605e-09 0.00179136
+ 8.61e-09 0.00179136 8.615e-09 0.00179136 8.62e-09 0.00179136 8.625e-09 0.00179136
+ 8.63e-09 0.00179136 8.635e-09 0.00179136 8.64e-09 0.00179136 8.645e-09 0.00179136
+ 8.65e-09 0.00179136 8.655e-09 0.00179136 8.66e-09 0.00179136 8.665e-09 0.00179136
+ 8.67e-09 0.00179136 8.675e-09 0.00179136 8.68e-09 0.00179136 8.685e-09 0.00179136
+ 8.69e-09 0.00179136 8.695e-09 0.00179136 8.7e-09 0.00179136 8.705e-09 0.00179136
+ 8.71e-09 0.00179136 8.715e-09 0.00179136 8.72e-09 0.00179136 8.725e-09 0.00179136
+ 8.73e-09 0.00179136 8.735e-09 0.00179136 8.74e-09 0.00179136 8.745e-09 0.00179136
+ 8.75e-09 0.00179136 8.755e-09 0.00179136 8.76e-09 0.00179136 8.765e-09 0.00179136
+ 8.77e-09 0.00179136 8.775e-09 0.00179136 8.78e-09 0.00179136 8.785e-09 0.00179136
+ 8.79e-09 0.00179136 8.795e-09 0.00179136 8.8e-09 0.00179136 8.805e-09 0.00179136
+ 8.81e-09 0.00179136 8.815e-09 0.00179136 8.82e-09 0.00179136 8.825e-09 0.00179136
+ 8.83e-09 0.00179136 8.835e-09 0.00179136 8.84e-09 0.00179136 8.845e-09 0.00179136
+ 8.85e-09 0.00179136 8.855e-09 0.00179136 8.86e-09 0.00179136 8.865e-09 0.00179136
+ 8.87e-09 0.00179136 8.875e-09 0.00179136 8.88e-09 0.00179136 8.885e-09 0.00179136
+ 8.89e-09 0.00179136 8.895e-09 0.00179136 8.9e-09 0.00179136 8.905e-09 0.00179136
+ 8.91e-09 0.00179136 8.915e-09 0.00179136 8.92e-09 0.00179136 8.925e-09 0.00179136
+ 8.93e-09 0.00179136 8.935e-09 0.00179136 8.94e-09 0.00179136 8.945e-09 0.00179136
+ 8.95e-09 0.00179136 8.955e-09 0.00179136 8.96e-09 0.00179136 8.965e-09 0.00179136
+ 8.97e-09 0.00179136 8.975e-09 0.00179136 8.98e-09 0.00179136 8.985e-09 0.00179136
+ 8.99e-09 0.00179136 8.995e-09 0.00179136 9e-09 0.00179136
+ )

* OUTPUT CURRENT
* The weights start at 0 in the first operating-point iteration, which leaves the output with no
* conductance on a load with no DC path. The leak of 1.8 nA at VDD stops that.
Rleak Y VGND 1e9
Bout VGND Y I = v(w1,VGND) * (
+ -0.002184756885*exp(-((v(Y,VGND)-(1.980529103))*(v(Y,VGND)-(1.980529103))+(v(delayed,VGND)-(1.98155706))*(v(delayed,VGND)-(1.98155706)))*1.357239322)
+ + 0.004090767082*exp(-((v(Y,VGND)-(1.607254899))*(v(Y,VGND)-(1.607254899))+(v(delayed,VGND)-(1.605719545))*(v(delayed,VGND)-(1.605719545)))*1.357239322)
+ + -0.0103464507*exp(-((v(Y,VGND)-(0.297753862))*(v(Y,VGND)-(0.297753862))+(v(delayed,VGND)-(0.304155452))*(v(delayed,VGND)-(0.304155452)))*1.357239322)
+ + -0.0004487715603*exp(-((v(Y,VGND)-(-0.27237636))*(v(Y,VGND)-(-0.27237636))+(v(delayed,VGND)-(-0.2701902166))*(v(delayed,VGND)-(-0.2701902166)))*1.357239322)
+ + 0.01336533389*exp(-((v(Y,VGND)-(0.9703129269))*(v(Y,VGND)-(0.9703129269))+(v(delayed,VGND)-(0.9701137567))*(v(delayed,VGND)-(0.9701137567)))*1.357239322)
+ + 0.002263579185*exp(-((v(Y,VGND)-(0.03217140549))*(v(Y,VGND)-(0.03217140549))+(v(delayed,VGND)-(0.03779211048))*(v(delayed,VGND)-(0.03779211048)))*1.357239322)
+ + -0.007248721375*exp(-((v(Y,VGND)-(1.279425329))*(v(Y,VGND)-(1.279425329))+(v(delayed,VGND)-(1.279616027))*(v(delayed,VGND)-(1.279616027)))*1.357239322)
+ + -0.01909980144*exp(-((v(Y,VGND)-(0.7266657322))*(v(Y,VGND)-(0.7266657322))+(v(delayed,VGND)-(0.725401182))*(v(delayed,VGND)-(0.725401182)))*1.357239322)
+ + 0.01812367604*exp(-((v(Y,VGND)-(0.5102656656))*(v(Y,VGND)-(0.5102656656))+(v(delayed,VGND)-(0.5140311313))*(v(delayed,VGND)-(0.5140311313)))*1.357239322)
+ + 0.001538659565*exp(-((v(Y,VGND)-(0.4778030521))*(v(Y,VGND)-(0.4778030521))+(v(delayed,VGND)-(-0.1714358562))*(v(delayed,VGND)-(-0.1714358562)))*1.357239322)
+ + 0.001237622381
+ + -0.002797619689*v(Y,VGND)
+ + 0.002315802238*v(delayed,VGND)
+ )
+ + v(w2,VGND) * (
+ -0.002749198298*exp(-((v(Y,VGND)-(1.980529103))*(v(Y,VGND)-(1.980529103))+(v(delayed,VGND)-(1.98155706))*(v(delayed,VGND)-(1.98155706)))*1.125727206)
+ + 0.006046079983*exp(-((v(Y,VGND)-(1.60690222))*(v(Y,VGND)-(1.60690222))+(v(delayed,VGND)-(1.605353286))*(v(delayed,VGND)-(1.605353286)))*1.125727206)
+ + 0.02333374375*exp(-((v(Y,VGND)-(0.38232959))*(v(Y,VGND)-(0.38232959))+(v(delayed,VGND)-(0.3838848144))*(v(delayed,VGND)-(0.3838848144)))*1.125727206)
+ + 0.006606885232*exp(-((v(Y,VGND)-(-0.2550865))*(v(Y,VGND)-(-0.2550865))+(v(delayed,VGND)-(-0.252981858))*(v(delayed,VGND)-(-0.252981858)))*1.125727206)
+ + 0.01972812281*exp(-((v(Y,VGND)-(0.9423030528))*(v(Y,VGND)-(0.9423030528))+(v(delayed,VGND)-(0.9432080367))*(v(delayed,VGND)-(0.9432080367)))*1.125727206)
+ + -0.01407975826*exp(-((v(Y,VGND)-(0.08839628101))*(v(Y,VGND)-(0.08839628101))+(v(delayed,VGND)-(0.08342853247))*(v(delayed,VGND)-(0.08342853247)))*1.125727206)
+ + -0.01197333671*exp(-((v(Y,VGND)-(1.27578993))*(v(Y,VGND)-(1.27578993))+(v(delayed,VGND)-(1.274218331))*(v(delayed,VGND)-(1.274218331)))*1.125727206)
+ + -0.0261796936*exp(-((v(Y,VGND)-(0.6584894577))*(v(Y,VGND)-(0.6584894577))+(v(delayed,VGND)-(0.6594604634))*(v(delayed,VGND)-(0.6594604634)))*1.125727206)
+ + -0.001173067894
+ + -0.00185891214*v(Y,VGND)
+ + 0.002240630842*v(delayed,VGND)
+ )
.ends sky130_fd_sc_hd__clkinv_8_mpilog
