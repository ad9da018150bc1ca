* Two-piece output macromodel of sky130_fd_sc_hd__buf_8
* Written by balvane models (lib/subckt.tcl) from the stored fit be714616bd7945a1; do not edit.
* Fitted at tt_025C_1v80, 40 C, with sky130.lib.spice section tt and options reltol=1e-4
* Sample time 5 ps; f1 (HIGH) m = 5, f2 (LOW) m = 3
* Switching weights from 200 ohm to VSS and 200 ohm to VDD/2
* Weights for input pattern 010 at a bit time of 4 ns
* Input edges of 50 ps from 0 to 100%, starting each bit
.subckt sky130_fd_sc_hd__buf_8_mpilog X VGND

* DELAYED OUTPUT
Edelay delay_in VGND X VGND 2
Rsource delay_in delay_line 50
Tdelay delay_line VGND delayed VGND Z0=50 TD=5e-12
Rend delayed VGND 50

* SWITCHING WEIGHTS
Vw1 w1 VGND PWL(
+ 0 0.0266878 3.99e-09 0.0266878 3.995e-09 0.0266878 4e-09 0.0266878
+ 4.005e-09 0.0607528 4.01e-09 0.053345 4.015e-09 0.0517772 4.02e-09 0.050657
+ 4.025e-09 0.0372367 4.03e-09 0.00837746 4.035e-09 -0.0315102 4.04e-09 -0.0757151
+ 4.045e-09 -0.112237 4.05e-09 -0.145319 4.055e-09 -0.174495 4.06e-09 -0.170825
+ 4.065e-09 -0.156849 4.07e-09 -0.102629 4.075e-09 0.0214288 4.08e-09 0.203909
+ 4.085e-09 0.387576 4.09e-09 0.538063 4.095e-09 0.653862 4.1e-09 0.740288
+ 4.105e-09 0.803921 4.11e-09 0.850506 4.115e-09 0.884543 4.12e-09 0.909372
+ 4.125e-09 0.927481 4.13e-09 0.940696 4.135e-09 0.950349 4.14e-09 0.957407
+ 4.145e-09 0.962577 4.15e-09 0.96637 4.155e-09 0.969158 4.16e-09 0.971213
+ 4.165e-09 0.972731 4.17e-09 0.973856 4.175e-09 0.974694 4.18e-09 0.975319
+ 4.185e-09 0.975789 4.19e-09 0.976143 4.195e-09 0.976413 4.2e-09 0.976619
+ 4.205e-09 0.976779 4.21e-09 0.976903 4.215e-09 0.977001 4.22e-09 0.977078
+ 4.225e-09 0.977141 4.23e-09 0.977191 4.235e-09 0.977233 4.24e-09 0.977268
+ 4.245e-09 0.977297 4.25e-09 0.977322 4.255e-09 0.977343 4.26e-09 0.977362
+ 4.265e-09 0.977378 4.27e-09 0.977392 4.275e-09 0.977404 4.28e-09 0.977415
+ 4.285e-09 0.977425 4.29e-09 0.977434 4.295e-09 0.977441 4.3e-09 0.977448
+ 4.305e-09 0.977455 4.31e-09 0.97746 4.315e-09 0.977466 4.32e-09 0.97747
+ 4.325e-09 0.977475 4.33e-09 0.977478 4.335e-09 0.977482 4.34e-09 0.977485
+ 4.345e-09 0.977488 4.35e-09 0.97749 4.355e-09 0.977493 4.36e-09 0.977495
+ 4.365e-09 0.977497 4.37e-09 0.977499 4.375e-09 0.9775 4.38e-09 0.977502
+ 4.385e-09 0.977503 4.39e-09 0.977504 4.395e-09 0.977505 4.4e-09 0.977506
+ 4.405e-09 0.977507 4.41e-09 0.977508 4.415e-09 0.977509 4.42e-09 0.97751
+ 4.425e-09 0.97751 4.43e-09 0.977511 4.435e-09 0.977511 4.44e-09 0.977512
+ 4.445e-09 0.977512 4.45e-09 0.977512 4.455e-09 0.977513 4.46e-09 0.977513
+ 4.465e-09 0.977513 4.47e-09 0.977514 4.475e-09 0.977514 4.48e-09 0.977514
+ 4.485e-09 0.977514 4.49e-09 0.977515 4.495e-09 0.977515 4.5e-09 0.977515
+ 4.505e-09 0.977515 4.51e-09 0.977515 4.515e-09 0.977515 4.52e-09 0.977515
+ 4.525e-09 0.977515 4.53e-09 0.977515 4.535e-09 0.977516 4.54e-09 0.977516
+ 4.545e-09 0.977516 4.55e-09 0.977516 4.555e-09 0.977516 4.56e-09 0.977516
+ 4.565e-09 0.977516 4.57e-09 0.977516 4.575e-09 0.977516 4.58e-09 0.977516
+ 4.585e-09 0.977516 4.59e-09 0.977516 4.595e-09 0.977516 4.6e-09 0.977516
+ 4.605e-09 0.977516 4.61e-09 0.977516 4.615e-09 0.977516 4.62e-09 0.977516
+ 4.625e-09 0.977516 4.63e-09 0.977516 4.635e-09 0.977516 4.64e-09 0.977516
+ 4.645e-09 0.977516 4.65e-09 0.977516 4.655e-09 0.977516 4.66e-09 0.977516
+ 4.665e-09 0.977516 4.67e-09 0.977516 4.675e-09 0.977516 4.68e-09 0.977516
+ 4.685e-09 0.977516 4.69e-09 0.977516 4.695e-09 0.977516 4.7e-09 0.977516
+ 4.705e-09 0.977516 4.71e-09 0.977516 4.715e-09 0.977516 4.72e-09 0.977516
+ 4.725e-09 0.977516 4.73e-09 0.977516 4.735e-09 0.977516 4.74e-09 0.977516
+ 4.745e-09 0.977516 4.75e-09 0.977516 4.755e-09 0.977516 4.76e-09 0.977516
+ 4.765e-09 0.977516 4.77e-09 0.977516 4.775e-09 0.977516 4.78e-09 0.977516
+ 4.785e-09 0.977516 4.79e-09 0.977516 4.795e-09 0.977516 4.8e-09 0.977516
+ 4.805e-09 0.977516 4.81e-09 0.977516 4.815e-09 0.977516 4.82e-09 0.977516
+ 4.825e-09 0.977516 4.83e-09 0.977516 4.835e-09 0.977516 4.84e-09 0.977516
+ 4.845e-09 0.977516 4.85e-09 0.977516 4.855e-09 0.977516 4.86e-09 0.977516
+ 4.865e-09 0.977516 4.87e-09 0.977516 4.875e-09 0.977516 4.88e-09 0.977516
+ 4.885e-09 0.977516 4.89e-09 0.977516 4.895e-09 0.977516 4.9e-09 0.977516
+ 4.905e-09 0.977516 4.91e-09 0.977516 4.915e-09 0.977516 4.92e-09 0.977516
+ 4.925e-09 0.977516 4.93e-09 0.977516 4.935e-09 0.977516 4.94e-09 0.977516
+ 4.945e-09 0.977516 4.95e-09 0.977516 4.955e-09 0.977516 4.96e-09 0.977516
+ 4.965e-09 0.977516 4.97e-09 0.977516 4.975e-09 0.977516 4.98e-09 0.977516
+ 4.985e-09 0.977516 4.99e-09 0.977516 4.995e-09 0.977516 5e-09 0.977516
+ 7.99e-09 0.977516 7.995e-09 0.977516 8e-09 0.977516 8.005e-09 0.969706
+ 8.01e-09 1.00317 8.015e-09 1.01816 8.02e-09 1.03053 8.025e-09 1.04481
+ 8.03e-09 1.06459 8.035e-09 1.08676 8.04e-09 1.09636 8.045e-09 1.07244
+ 8.05e-09 1.01566 8.055e-09 0.933988 8.06e-09 0.799801 8.065e-09 0.687001
+ 8.07e-09 0.580599 8.075e-09 0.48175 8.08e-09 0.392504 8.085e-09 0.314413
+ 8.09e-09 0.246679 8.095e-09 0.188101 8.1e-09 0.14241 8.105e-09 0.111757
+ 8.11e-09 0.0938072 8.115e-09 0.0840054 8.12e-09 0.0780422 8.125e-09 0.073375
+ 8.13e-09 0.0690812 8.135e-09 0.0650419 8.14e-09 0.0613051 8.145e-09 0.0578728
+ 8.15e-09 0.0547137 8.155e-09 0.051797 8.16e-09 0.0491033 8.165e-09 0.0466237
+ 8.17e-09 0.0443546 8.175e-09 0.0422926 8.18e-09 0.0404323 8.185e-09 0.038765
+ 8.19e-09 0.0372792 8.195e-09 0.0359614 8.2e-09 0.0347977 8.205e-09 0.0337725
+ 8.21e-09 0.0328718 8.215e-09 0.0320821 8.22e-09 0.0313917 8.225e-09 0.0307871
+ 8.23e-09 0.030259 8.235e-09 0.029798 8.24e-09 0.0293959 8.245e-09 0.0290454
+ 8.25e-09 0.0287399 8.255e-09 0.0284737 8.26e-09 0.0282418 8.265e-09 0.0280399
+ 8.27e-09 0.027864 8.275e-09 0.0277109 8.28e-09 0.0275776 8.285e-09 0.0274616
+ 8.29e-09 0.0273606 8.295e-09 0.0272727 8.3e-09 0.0271962 8.305e-09 0.0271296
+ 8.31e-09 0.0270716 8.315e-09 0.0270212 8.32e-09 0.0269774 8.325e-09 0.0269392
+ 8.33e-09 0.026906 8.335e-09 0.0268772 8.34e-09 0.0268521 8.345e-09 0.0268303
+ 8.35e-09 0.0268114 8.355e-09 0.0267949 8.36e-09 0.0267806 8.365e-09 0.0267682
+ 8.37e-09 0.0267574 8.375e-09 0.026748 8.38e-09 0.0267399 8.385e-09 0.0267328
+ 8.39e-09 0.0267267 8.395e-09 0.0267214 8.4e-09 0.0267168 8.405e-09 0.0267128
+ 8.41e-09 0.0267094 8.415e-09 0.0267064 8.42e-09 0.0267038 8.425e-09 0.0267015
+ 8.43e-09 0.0266996 8.435e-09 0.0266979 8.44e-09 0.0266965 8.445e-09 0.0266953
+ 8.45e-09 0.0266942 8.455e-09 0.0266933 8.46e-09 0.0266925 8.465e-09 0.0266918
+ 8.47e-09 0.0266912 8.475e-09 0.0266907 8.48e-09 0.0266902 8.485e-09 0.0266899
+ 8.49e-09 0.0266895 8.495e-09 0.0266893 8.5e-09 0.026689 8.505e-09 0.0266888
+ 8.51e-09 0.0266887 8.515e-09 0.0266885 8.52e-09 0.0266884 8.525e-09 0.0266883
+ 8.53e-09 0.0266882 8.535e-09 0.0266881 8.54e-09 0.0266881 8.545e-09 0.026688
+ 8.55e-09 0.026688 8.555e-09 0.0266879 8.56e-09 0.0266879 8.565e-09 0.0266879
+ 8.57e-09 0.0266879 8.575e-09 0.0266879 8.58e-09 0.0266878 8.585e-09 0.0266878
+ 8.59e-09 0.0266878 8.595e-09 0.0266878 8.6e-09 0.0266878 8.605e-09 0.0266878
+ 8.61e-09 0.0266878 8.615e-09 0.0266878 8.62e-09 0.0266878 8.625e-09 0.0266878
+ 8.63e-09 0.0266878 8.635e-09 0.0266878 8.64e-09 0.0266878 8.645e-09 0.0266878
+ 8.65e-09 0.0266878 8.655e-09 0.0266878 8.66e-09 0.0266878 8.665e-09 0.0266878
+ 8.67e-09 0.0266878 8.675e-09 0.0266878 8.68e-09 0.0266878 8.685e-09 0.0266878
+ 8.69e-09 0.0266878 8.695e-09 0.0266878 8.7e-09 0.0266878 8.705e-09 0.0266878
+ 8.71e-09 0.0266878 8.715e-09 0.0266878 8.72e-09 0.0266878 8.725e-09 0.0266878
+ 8.73e-09 0.0266878 8.735e-09 0.0266878 8.74e-09 0.0266878 8.745e-09 0.0266878
+ 8.75e-09 0.0266878 8.755e-09 0.0266878 8.76e-09 0.0266878 8.765e-09 0.0266878
+ 8.77e-09 0.0266878 8.775e-09 0.0266878 8.78e-09 0.0266878 8.785e-09 0.0266878
+ 8.79e-09 0.0266878 8.795e-09 0.0266878 8.8e-09 0.0266878 8.805e-09 0.0266878
+ 8.81e-09 0.0266878 8.815e-09 0.0266878 8.82e-09 0.0266878 8.825e-09 0.0266878
+ 8.83e-09 0.0266878 8.835e-09 0.0266878 8.84e-09 0.0266878 8.845e-09 0.0266878
+ 8.85e-09 0.0266878 8.855e-09 0.0266878 8.86e-09 0.0266878 8.865e-09 0.0266878
+ 8.87e-09 0.0266878 8.875e-09 0.0266878 8.88e-09 0.0266878 8.885e-09 0.0266878
+ 8.89e-09 0.0266878 8.895e-09 0.0266878 8.9e-09 0.0266878 8.905e-09 0.0266878
+ 8.91e-09 0.0266878 8.915e-09 0.0266878 8.92e-09 0.0266878 8.925e-09 0.0266878
+ 8.93e-09 0.0266878 8.935e-09 0.0266878 8.94e-09 0.0266878 8.945e-09 0.0266878
+ 8.95e-09 0.0266878 8.955e-09 0.0266878 8.96e-09 0.0266878 8.965e-09 0.0266878
+ 8.97e-09 0.0266878 8.975e-09 0.0266878 8.98e-09 0.0266878 8.985e-09 0.0266878
+ 8.99e-09 0.0266878 8.995e-09 0.0266878 9e-09 0.0266878
+ )
Vw2 w2 VGND PWL(
+ 0 1.04221 3.99e-09 1.04221 3.995e-09 1.04221 4e-09 1.04221
+ 4.005e-09 1.0515 4.01e-09 1.07362 4.015e-09 1.08819 4.02e-09 1.10134
+ 4.025e-09 1.11169 4.03e-09 1.11154 4.035e-09 1.09146 4.04e-09 1.04072
+ 4.045e-09 0.942895 4.05e-09 0.774252 4.055e-09 0.53911 4.06e-09 0.330172
+ 4.065e-09 0.173982 4.07e-09 0.0711586 4.075e-09 0.0284356 4.08e-09 0.0170626
+ 4.085e-09 0.00981579 4.09e-09 0.00269479 4.095e-09 -0.0024711 4.1e-09 -0.00569689
+ 4.105e-09 -0.00750805 4.11e-09 -0.00843514 4.115e-09 -0.00886172 4.12e-09 -0.00903832
+ 4.125e-09 -0.00909877 4.13e-09 -0.0091107 4.135e-09 -0.00910696 4.14e-09 -0.00910199
+ 4.145e-09 -0.00910111 4.15e-09 -0.00910548 4.155e-09 -0.00911447 4.16e-09 -0.00912693
+ 4.165e-09 -0.00914166 4.17e-09 -0.00915762 4.175e-09 -0.00917401 4.18e-09 -0.00919025
+ 4.185e-09 -0.00920614 4.19e-09 -0.00922127 4.195e-09 -0.00923508 4.2e-09 -0.00924782
+ 4.205e-09 -0.00925948 4.21e-09 -0.00927006 4.215e-09 -0.00927962 4.22e-09 -0.00928821
+ 4.225e-09 -0.00929591 4.23e-09 -0.00930278 4.235e-09 -0.00930891 4.24e-09 -0.00931435
+ 4.245e-09 -0.00931917 4.25e-09 -0.00932344 4.255e-09 -0.00932721 4.26e-09 -0.00933054
+ 4.265e-09 -0.00933347 4.27e-09 -0.00933605 4.275e-09 -0.00933832 4.28e-09 -0.00934031
+ 4.285e-09 -0.00934205 4.29e-09 -0.00934358 4.295e-09 -0.00934492 4.3e-09 -0.00934609
+ 4.305e-09 -0.00934711 4.31e-09 -0.009348 4.315e-09 -0.00934878 4.32e-09 -0.00934945
+ 4.325e-09 -0.00935003 4.33e-09 -0.00935054 4.335e-09 -0.00935098 4.34e-09 -0.00935136
+ 4.345e-09 -0.00935169 4.35e-09 -0.00935197 4.355e-09 -0.00935221 4.36e-09 -0.00935242
+ 4.365e-09 -0.00935259 4.37e-09 -0.00935274 4.375e-09 -0.00935287 4.38e-09 -0.00935298
+ 4.385e-09 -0.00935307 4.39e-09 -0.00935315 4.395e-09 -0.00935321 4.4e-09 -0.00935326
+ 4.405e-09 -0.00935331 4.41e-09 -0.00935334 4.415e-09 -0.00935337 4.42e-09 -0.00935339
+ 4.425e-09 -0.00935341 4.43e-09 -0.00935342 4.435e-09 -0.00935343 4.44e-09 -0.00935343
+ 4.445e-09 -0.00935344 4.45e-09 -0.00935344 4.455e-09 -0.00935344 4.46e-09 -0.00935344
+ 4.465e-09 -0.00935343 4.47e-09 -0.00935343 4.475e-09 -0.00935343 4.48e-09 -0.00935342
+ 4.485e-09 -0.00935342 4.49e-09 -0.00935341 4.495e-09 -0.00935341 4.5e-09 -0.0093534
+ 4.505e-09 -0.00935339 4.51e-09 -0.00935339 4.515e-09 -0.00935338 4.52e-09 -0.00935338
+ 4.525e-09 -0.00935337 4.53e-09 -0.00935337 4.535e-09 -0.00935336 4.54e-09 -0.00935336
+ 4.545e-09 -0.00935335 4.55e-09 -0.00935335 4.555e-09 -0.00935335 4.56e-09 -0.00935334
+ 4.565e-09 -0.00935334 4.57e-09 -0.00935333 4.575e-09 -0.00935333 4.58e-09 -0.00935333
+ 4.585e-09 -0.00935333 4.59e-09 -0.00935332 4.595e-09 -0.00935332 4.6e-09 -0.00935332
+ 4.605e-09 -0.00935332 4.61e-09 -0.00935331 4.615e-09 -0.00935331 4.62e-09 -0.00935331
+ 4.625e-09 -0.00935331 4.63e-09 -0.00935331 4.635e-09 -0.00935331 4.64e-09 -0.0093533
+ 4.645e-09 -0.0093533 4.65e-09 -0.0093533 4.655e-09 -0.0093533 4.66e-09 -0.0093533
+ 4.665e-09 -0.0093533 4.67e-09 -0.0093533 4.675e-09 -0.0093533 4.68e-09 -0.0093533
+ 4.685e-09 -0.0093533 4.69e-09 -0.0093533 4.695e-09 -0.0093533 4.7e-09 -0.00935329
+ 4.705e-09 -0.00935329 4.71e-09 -0.0093533 4.715e-09 -0.00935329 4.72e-09 -0.00935329
+ 4.725e-09 -0.00935329 4.73e-09 -0.00935329 4.735e-09 -0.00935329 4.74e-09 -0.00935329
+ 4.745e-09 -0.00935329 4.75e-09 -0.00935329 4.755e-09 -0.00935329 4.76e-09 -0.00935329
+ 4.765e-09 -0.00935329 4.77e-09 -0.00935329 4.775e-09 -0.00935329 4.78e-09 -0.00935329
+ 4.785e-09 -0.00935329 4.79e-09 -0.00935329 4.795e-09 -0.00935329 4.8e-09 -0.00935329
+ 4.805e-09 -0.00935329 4.81e-09 -0.00935329 4.815e-09 -0.00935329 4.82e-09 -0.00935329
+ 4.825e-09 -0.00935329 4.83e-09 -0.00935329 4.835e-09 -0.00935329 4.84e-09 -0.00935329
+ 4.845e-09 -0.00935329 4.85e-09 -0.00935329 4.855e-09 -0.00935329 4.86e-09 -0.00935329
+ 4.865e-09 -0.00935329 4.87e-09 -0.00935329 4.875e-09 -0.00935329 4.88e-09 -0.00935329
+ 4.885e-09 -0.00935329 4.89e-09 -0.00935329 4.895e-09 -0.00935329 4.9e-09 -0.00935329
+ 4.905e-09 -0.00935329 4.91e-09 -0.00935329 4.915e-09 -0.00935329 4.92e-09 -0.00935329
+ 4.925e-09 -0.00935329 4.93e-09 -0.00935329 4.935e-09 -0.00935329 4.94e-09 -0.00935329
+ 4.945e-09 -0.00935329 4.95e-09 -0.00935329 4.955e-09 -0.00935329 4.96e-09 -0.00935329
+ 4.965e-09 -0.00935329 4.97e-09 -0.00935329 4.975e-09 -0.00935329 4.98e-09 -0.00935329
+ 4.985e-09 -0.00935329 4.99e-09 -0.00935329 4.995e-09 -0.00935329 5e-09 -0.00935329
+ 7.99e-09 -0.00935329 7.995e-09 -0.00935329 8e-09 -0.00935329 8.005e-09 -0.00359947
+ 8.01e-09 -0.00349156 8.015e-09 -0.0027519 8.02e-09 -0.00137418 8.025e-09 0.00055556
+ 8.03e-09 0.00190582 8.035e-09 0.000424657 8.04e-09 -0.00619975 8.045e-09 -0.0164721
+ 8.05e-09 -0.0272037 8.055e-09 -0.0383331 8.06e-09 -0.0350358 8.065e-09 -0.029685
+ 8.07e-09 -0.0237864 8.075e-09 -0.0180659 8.08e-09 -0.0122703 8.085e-09 -0.0042367
+ 8.09e-09 0.0100702 8.095e-09 0.0348748 8.1e-09 0.0730499 8.105e-09 0.123631
+ 8.11e-09 0.183822 8.115e-09 0.251173 8.12e-09 0.32332 8.125e-09 0.397576
+ 8.13e-09 0.471136 8.135e-09 0.541618 8.14e-09 0.607364 8.145e-09 0.667341
+ 8.15e-09 0.720949 8.155e-09 0.767981 8.16e-09 0.808584 8.165e-09 0.843209
+ 8.17e-09 0.87251 8.175e-09 0.897211 8.18e-09 0.918021 8.185e-09 0.935582
+ 8.19e-09 0.950441 8.195e-09 0.963053 8.2e-09 0.973812 8.205e-09 0.982995
+ 8.21e-09 0.990859 8.215e-09 0.997614 8.22e-09 1.00343 8.225e-09 1.00845
+ 8.23e-09 1.01279 8.235e-09 1.01655 8.24e-09 1.01982 8.245e-09 1.02265
+ 8.25e-09 1.02512 8.255e-09 1.02726 8.26e-09 1.02913 8.265e-09 1.03076
+ 8.27e-09 1.03219 8.275e-09 1.03343 8.28e-09 1.03452 8.285e-09 1.03547
+ 8.29e-09 1.0363 8.295e-09 1.03703 8.3e-09 1.03767 8.305e-09 1.03823
+ 8.31e-09 1.03872 8.315e-09 1.03915 8.32e-09 1.03952 8.325e-09 1.03985
+ 8.33e-09 1.04014 8.335e-09 1.04039 8.34e-09 1.04062 8.345e-09 1.04081
+ 8.35e-09 1.04098 8.355e-09 1.04113 8.36e-09 1.04126 8.365e-09 1.04138
+ 8.37e-09 1.04148 8.375e-09 1.04157 8.38e-09 1.04165 8.385e-09 1.04171
+ 8.39e-09 1.04177 8.395e-09 1.04183 8.4e-09 1.04187 8.405e-09 1.04191
+ 8.41e-09 1.04195 8.415e-09 1.04198 8.42e-09 1.04201 8.425e-09 1.04203
+ 8.43e-09 1.04205 8.435e-09 1.04207 8.44e-09 1.04209 8.445e-09 1.0421
+ 8.45e-09 1.04212 8.455e-09 1.04213 8.46e-09 1.04214 8.465e-09 1.04214
+ 8.47e-09 1.04215 8.475e-09 1.04216 8.48e-09 1.04216 8.485e-09 1.04217
+ 8.49e-09 1.04217 8.495e-09 1.04218 8.5e-09 1.04218 8.505e-09 1.04218
+ 8.51e-09 1.04219 8.515e-09 1.04219 8.52e-09 1.04219 8.525e-09 1.04219
+ 8.53e-09 1.04219 8.535e-09 1.0422 8.54e-09 1.0422 8.545e-09 1.0422
+ 8.55e-09 1.0422 8.555e-09 1.0422 8.56e-09 1.0422 8.565e-09 1.0422
+ 8.57e-09 1.0422 8.575e-09 1.0422 8.58e-09 1.0422 8.585e-09 1.0422
+ 8.59e-09 1.0422 8.595e-09 1.0422 8.6e-09 1.0422 8.605e-09 1.0422
+ 8.61e-09 1.0422 8.615e-09 1.0422 8.62e-09 1.0422 8.625e-09 1.0422
+ 8.63e-09 1.04221 8.635e-09 1.04221 8.64e-09 1.04221 8.645e-09 1.04221
+ 8.65e-09 1.04221 8.655e-09 1.04221 8.66e-09 1.04221 8.665e-09 1.04221
+ 8.67e-09 1.04221 8.675e-09 1.04221 8.68e-09 1.04221 8.685e-09 1.04221
+ 8.69e-09 1.04221 8.695e-09 1.04221 8.7e-09 1.04221 8.705e-09 1.04221
+ 8.71e-09 1.04221 8.715e-09 1.04221 8.72e-09 1.04221 8.725e-09 1.04221
+ 8.73e-09 1.04221 8.735e-09 1.04221 8.74e-09 1.04221 8.745e-09 1.04221
+ 8.75e-09 1.04221 8.755e-09 1.04221 8.76e-09 1.04221 8.765e-09 1.04221
+ 8.77e-09 1.04221 8.775e-09 1.04221 8.78e-09 1.04221 8.785e-09 1.04221
+ 8.79e-09 1.04221 8.795e-09 1.04221 8.8e-09 1.04221 8.805e-09 1.04221
+ 8.81e-09 1.04221 8.815e-09 1.04221 8.82e-09 1.04221 8.825e-09 1.04221
+ 8.83e-09 1.04221 8.835e-09 1.04221 8.84e-09 1.04221 8.845e-09 1.04221
+ 8.85e-09 1.04221 8.855e-09 1.04221 8.86e-09 1.04221 8.865e-09 1.04221
+ 8.87e-09 1.04221 8.875e-09 1.04221 8.88e-09 1.04221 8.885e-09 1.04221
+ 8.89e-09 1.04221 8.895e-09 1.04221 8.9e-09 1.04221 8.905e-09 1.04221
+ 8.91e-09 1.04221 8.915e-09 1.04221 8.92e-09 1.04221 8.925e-09 1.04221
+ 8.93e-09 1.04221 8.935e-09 1.04221 8.94e-09 1.04221 8.945e-09 1.04221
+ 8.95e-09 1.04221 8.955e-09 1.04221 8.96e-09 1.04221 8.965e-09 1.04221
+ 8.97e-09 1.04221 8.975e-09 1.04221 8.98e-09 1.04221 8.985e-09 1.04221
+ 8.99e-09 1.04221 8.995e-09 1.04221 9e-09 1.04221
+ )

* OUTPUT CURRENT
* The weights start at 0 in the first operating-point iteration, which leaves the output with no
* conductance on a load with no DC path. The leak of 1.8 nA at VDD stops that.
Rleak X VGND 1e9
Bout VGND X I = v(w1,VGND) * (
+ -0.003542257311*exp(-((v(X,VGND)-(1.939582334))*(v(X,VGND)-(1.939582334))+(v(delayed,VGND)-(1.938341541))*(v(delayed,VGND)-(1.938341541)))*0.4572444629)
+ + 0.004758271825*exp(-((v(X,VGND)-(1.444917021))*(v(X,VGND)-(1.444917021))+(v(delayed,VGND)-(1.447109092))*(v(delayed,VGND)-(1.447109092)))*0.4572444629)
+ + 0.00426556189*exp(-((v(X,VGND)-(0.3810746847))*(v(X,VGND)-(0.3810746847))+(v(delayed,VGND)-(0.3821607803))*(v(delayed,VGND)-(0.3821607803)))*0.4572444629)
+ + -0.002743112077*exp(-((v(X,VGND)-(-0.1663223256))*(v(X,VGND)-(-0.1663223256))+(v(delayed,VGND)-(-0.1664120481))*(v(delayed,VGND)-(-0.1664120481)))*0.4572444629)
+ + -0.00549479615*exp(-((v(X,VGND)-(0.8611848703))*(v(X,VGND)-(0.8611848703))+(v(delayed,VGND)-(0.8593181147))*(v(delayed,VGND)-(0.8593181147)))*0.4572444629)
+ + 0.002101066869
+ + -0.002225947502*v(X,VGND)
+ + 0.001650770445*v(delayed,VGND)
+ )
+ + v(w2,VGND) * (
+ 0.002318506064*exp(-((v(X,VGND)-(1.702527093))*(v(X,VGND)-(1.702527093))+(v(delayed,VGND)-(1.702874231))*(v(delayed,VGND)-(1.702874231)))*0.1952510103)
+ + -0.003963780184*exp(-((v(X,VGND)-(0.7819284984))*(v(X,VGND)-(0.7819284984))+(v(delayed,VGND)-(0.7818830531))*(v(delayed,VGND)-(0.7818830531)))*0.1952510103)
+ + 0.000376935455*exp(-((v(X,VGND)-(0.02769191758))*(v(X,VGND)-(0.02769191758))+(v(delayed,VGND)-(0.02738767607))*(v(delayed,VGND)-(0.02738767607)))*0.1952510103)
+ + 0.001973263772
+ + -0.003625352045*v(X,VGND)
+ + 0.001515635716*v(delayed,VGND)
+ )
.ends sky130_fd_sc_hd__buf_8_mpilog
