* classe_bypass enable bench
* Written by python -m welgen.benches.decks from the block's cells; make decks writes it again.

Xdut rfin en vlo rfout vdd 0 classe_bypass
Rload rfout 0 50

* SUPPLIES
Vdd vdd 0 {vdd}
Vlo vlo 0 {vlo}

* EN RISES AT 8 PERIODS AND FALLS AT 298
Ven en 0 pwl(
+ 0 0 2e-08 0 2.005e-08 {vlo} 7.45e-07 {vlo} 7.4505e-07 0
+ )

* LO FROM 50 OHM, RUNNING FROM 2 TO 314 PERIODS
Vgen gen 0 pwl(
+ 0 0 5e-09 0 5.05e-09 {vlo} 6e-09 {vlo} 6.05e-09 0 7.5e-09 0 7.55e-09 {vlo} 8.5e-09 {vlo}
+ 8.55e-09 0 1e-08 0 1.005e-08 {vlo} 1.1e-08 {vlo} 1.105e-08 0 1.25e-08 0 1.255e-08 {vlo} 1.35e-08 {vlo}
+ 1.355e-08 0 1.5e-08 0 1.505e-08 {vlo} 1.6e-08 {vlo} 1.605e-08 0 1.75e-08 0 1.755e-08 {vlo} 1.85e-08 {vlo}
+ 1.855e-08 0 2e-08 0 2.005e-08 {vlo} 2.1e-08 {vlo} 2.105e-08 0 2.25e-08 0 2.255e-08 {vlo} 2.35e-08 {vlo}
+ 2.355e-08 0 2.5e-08 0 2.505e-08 {vlo} 2.6e-08 {vlo} 2.605e-08 0 2.75e-08 0 2.755e-08 {vlo} 2.85e-08 {vlo}
+ 2.855e-08 0 3e-08 0 3.005e-08 {vlo} 3.1e-08 {vlo} 3.105e-08 0 3.25e-08 0 3.255e-08 {vlo} 3.35e-08 {vlo}
+ 3.355e-08 0 3.5e-08 0 3.505e-08 {vlo} 3.6e-08 {vlo} 3.605e-08 0 3.75e-08 0 3.755e-08 {vlo} 3.85e-08 {vlo}
+ 3.855e-08 0 4e-08 0 4.005e-08 {vlo} 4.1e-08 {vlo} 4.105e-08 0 4.25e-08 0 4.255e-08 {vlo} 4.35e-08 {vlo}
+ 4.355e-08 0 4.5e-08 0 4.505e-08 {vlo} 4.6e-08 {vlo} 4.605e-08 0 4.75e-08 0 4.755e-08 {vlo} 4.85e-08 {vlo}
+ 4.855e-08 0 5e-08 0 5.005e-08 {vlo} 5.1e-08 {vlo} 5.105e-08 0 5.25e-08 0 5.255e-08 {vlo} 5.35e-08 {vlo}
+ 5.355e-08 0 5.5e-08 0 5.505e-08 {vlo} 5.6e-08 {vlo} 5.605e-08 0 5.75e-08 0 5.755e-08 {vlo} 5.85e-08 {vlo}
+ 5.855e-08 0 6e-08 0 6.005e-08 {vlo} 6.1e-08 {vlo} 6.105e-08 0 6.25e-08 0 6.255e-08 {vlo} 6.35e-08 {vlo}
+ 6.355e-08 0 6.5e-08 0 6.505e-08 {vlo} 6.6e-08 {vlo} 6.605e-08 0 6.75e-08 0 6.755e-08 {vlo} 6.85e-08 {vlo}
+ 6.855e-08 0 7e-08 0 7.005e-08 {vlo} 7.1e-08 {vlo} 7.105e-08 0 7.25e-08 0 7.255e-08 {vlo} 7.35e-08 {vlo}
+ 7.355e-08 0 7.5e-08 0 7.505e-08 {vlo} 7.6e-08 {vlo} 7.605e-08 0 7.75e-08 0 7.755e-08 {vlo} 7.85e-08 {vlo}
+ 7.855e-08 0 8e-08 0 8.005e-08 {vlo} 8.1e-08 {vlo} 8.105e-08 0 8.25e-08 0 8.255e-08 {vlo} 8.35e-08 {vlo}
+ 8.355e-08 0 8.5e-08 0 8.505e-08 {vlo} 8.6e-08 {vlo} 8.605e-08 0 8.75e-08 0 8.755e-08 {vlo} 8.85e-08 {vlo}
+ 8.855e-08 0 9e-08 0 9.005e-08 {vlo} 9.1e-08 {vlo} 9.105e-08 0 9.25e-08 0 9.255e-08 {vlo} 9.35e-08 {vlo}
+ 9.355e-08 0 9.5e-08 0 9.505e-08 {vlo} 9.6e-08 {vlo} 9.605e-08 0 9.75e-08 0 9.755e-08 {vlo} 9.85e-08 {vlo}
+ 9.855e-08 0 1e-07 0 1.0005e-07 {vlo} 1.01e-07 {vlo} 1.0105e-07 0 1.025e-07 0 1.0255e-07 {vlo} 1.035e-07 {vlo}
+ 1.0355e-07 0 1.05e-07 0 1.0505e-07 {vlo} 1.06e-07 {vlo} 1.0605e-07 0 1.075e-07 0 1.0755e-07 {vlo} 1.085e-07 {vlo}
+ 1.0855e-07 0 1.1e-07 0 1.1005e-07 {vlo} 1.11e-07 {vlo} 1.1105e-07 0 1.125e-07 0 1.1255e-07 {vlo} 1.135e-07 {vlo}
+ 1.1355e-07 0 1.15e-07 0 1.1505e-07 {vlo} 1.16e-07 {vlo} 1.1605e-07 0 1.175e-07 0 1.1755e-07 {vlo} 1.185e-07 {vlo}
+ 1.1855e-07 0 1.2e-07 0 1.2005e-07 {vlo} 1.21e-07 {vlo} 1.2105e-07 0 1.225e-07 0 1.2255e-07 {vlo} 1.235e-07 {vlo}
+ 1.2355e-07 0 1.25e-07 0 1.2505e-07 {vlo} 1.26e-07 {vlo} 1.2605e-07 0 1.275e-07 0 1.2755e-07 {vlo} 1.285e-07 {vlo}
+ 1.2855e-07 0 1.3e-07 0 1.3005e-07 {vlo} 1.31e-07 {vlo} 1.3105e-07 0 1.325e-07 0 1.3255e-07 {vlo} 1.335e-07 {vlo}
+ 1.3355e-07 0 1.35e-07 0 1.3505e-07 {vlo} 1.36e-07 {vlo} 1.3605e-07 0 1.375e-07 0 1.3755e-07 {vlo} 1.385e-07 {vlo}
+ 1.3855e-07 0 1.4e-07 0 1.4005e-07 {vlo} 1.41e-07 {vlo} 1.4105e-07 0 1.425e-07 0 1.4255e-07 {vlo} 1.435e-07 {vlo}
+ 1.4355e-07 0 1.45e-07 0 1.4505e-07 {vlo} 1.46e-07 {vlo} 1.4605e-07 0 1.475e-07 0 1.4755e-07 {vlo} 1.485e-07 {vlo}
+ 1.4855e-07 0 1.5e-07 0 1.5005e-07 {vlo} 1.51e-07 {vlo} 1.5105e-07 0 1.525e-07 0 1.5255e-07 {vlo} 1.535e-07 {vlo}
+ 1.5355e-07 0 1.55e-07 0 1.5505e-07 {vlo} 1.56e-07 {vlo} 1.5605e-07 0 1.575e-07 0 1.5755e-07 {vlo} 1.585e-07 {vlo}
+ 1.5855e-07 0 1.6e-07 0 1.6005e-07 {vlo} 1.61e-07 {vlo} 1.6105e-07 0 1.625e-07 0 1.6255e-07 {vlo} 1.635e-07 {vlo}
+ 1.6355e-07 0 1.65e-07 0 1.6505e-07 {vlo} 1.66e-07 {vlo} 1.6605e-07 0 1.675e-07 0 1.6755e-07 {vlo} 1.685e-07 {vlo}
+ 1.6855e-07 0 1.7e-07 0 1.7005e-07 {vlo} 1.71e-07 {vlo} 1.7105e-07 0 1.725e-07 0 1.7255e-07 {vlo} 1.735e-07 {vlo}
+ 1.7355e-07 0 1.75e-07 0 1.7505e-07 {vlo} 1.76e-07 {vlo} 1.7605e-07 0 1.775e-07 0 1.7755e-07 {vlo} 1.785e-07 {vlo}
+ 1.7855e-07 0 1.8e-07 0 1.8005e-07 {vlo} 1.81e-07 {vlo} 1.8105e-07 0 1.825e-07 0 1.8255e-07 {vlo} 1.835e-07 {vlo}
+ 1.8355e-07 0 1.85e-07 0 1.8505e-07 {vlo} 1.86e-07 {vlo} 1.8605e-07 0 1.875e-07 0 1.8755e-07 {vlo} 1.885e-07 {vlo}
+ 1.8855e-07 0 1.9e-07 0 1.9005e-07 {vlo} 1.91e-07 {vlo} 1.9105e-07 0 1.925e-07 0 1.9255e-07 {vlo} 1.935e-07 {vlo}
+ 1.9355e-07 0 1.95e-07 0 1.9505e-07 {vlo} 1.96e-07 {vlo} 1.9605e-07 0 1.975e-07 0 1.9755e-07 {vlo} 1.985e-07 {vlo}
+ 1.9855e-07 0 2e-07 0 2.0005e-07 {vlo} 2.01e-07 {vlo} 2.0105e-07 0 2.025e-07 0 2.0255e-07 {vlo} 2.035e-07 {vlo}
+ 2.0355e-07 0 2.05e-07 0 2.0505e-07 {vlo} 2.06e-07 {vlo} 2.0605e-07 0 2.075e-07 0 2.0755e-07 {vlo} 2.085e-07 {vlo}
+ 2.0855e-07 0 2.1e-07 0 2.1005e-07 {vlo} 2.11e-07 {vlo} 2.1105e-07 0 2.125e-07 0 2.1255e-07 {vlo} 2.135e-07 {vlo}
+ 2.1355e-07 0 2.15e-07 0 2.1505e-07 {vlo} 2.16e-07 {vlo} 2.1605e-07 0 2.175e-07 0 2.1755e-07 {vlo} 2.185e-07 {vlo}
+ 2.1855e-07 0 2.2e-07 0 2.2005e-07 {vlo} 2.21e-07 {vlo} 2.2105e-07 0 2.225e-07 0 2.2255e-07 {vlo} 2.235e-07 {vlo}
+ 2.2355e-07 0 2.25e-07 0 2.2505e-07 {vlo} 2.26e-07 {vlo} 2.2605e-07 0 2.275e-07 0 2.2755e-07 {vlo} 2.285e-07 {vlo}
+ 2.2855e-07 0 2.3e-07 0 2.3005e-07 {vlo} 2.31e-07 {vlo} 2.3105e-07 0 2.325e-07 0 2.3255e-07 {vlo} 2.335e-07 {vlo}
+ 2.3355e-07 0 2.35e-07 0 2.3505e-07 {vlo} 2.36e-07 {vlo} 2.3605e-07 0 2.375e-07 0 2.3755e-07 {vlo} 2.385e-07 {vlo}
+ 2.3855e-07 0 2.4e-07 0 2.4005e-07 {vlo} 2.41e-07 {vlo} 2.4105e-07 0 2.425e-07 0 2.4255e-07 {vlo} 2.435e-07 {vlo}
+ 2.4355e-07 0 2.45e-07 0 2.4505e-07 {vlo} 2.46e-07 {vlo} 2.4605e-07 0 2.475e-07 0 2.4755e-07 {vlo} 2.485e-07 {vlo}
+ 2.4855e-07 0 2.5e-07 0 2.5005e-07 {vlo} 2.51e-07 {vlo} 2.5105e-07 0 2.525e-07 0 2.5255e-07 {vlo} 2.535e-07 {vlo}
+ 2.5355e-07 0 2.55e-07 0 2.5505e-07 {vlo} 2.56e-07 {vlo} 2.5605e-07 0 2.575e-07 0 2.5755e-07 {vlo} 2.585e-07 {vlo}
+ 2.5855e-07 0 2.6e-07 0 2.6005e-07 {vlo} 2.61e-07 {vlo} 2.6105e-07 0 2.625e-07 0 2.6255e-07 {vlo} 2.635e-07 {vlo}
+ 2.6355e-07 0 2.65e-07 0 2.6505e-07 {vlo} 2.66e-07 {vlo} 2.6605e-07 0 2.675e-07 0 2.6755e-07 {vlo} 2.685e-07 {vlo}
+ 2.6855e-07 0 2.7e-07 0 2.7005e-07 {vlo} 2.71e-07 {vlo} 2.7105e-07 0 2.725e-07 0 2.7255e-07 {vlo} 2.735e-07 {vlo}
+ 2.7355e-07 0 2.75e-07 0 2.7505e-07 {vlo} 2.76e-07 {vlo} 2.7605e-07 0 2.775e-07 0 2.7755e-07 {vlo} 2.785e-07 {vlo}
+ 2.7855e-07 0 2.8e-07 0 2.8005e-07 {vlo} 2.81e-07 {vlo} 2.8105e-07 0 2.825e-07 0 2.8255e-07 {vlo} 2.835e-07 {vlo}
+ 2.8355e-07 0 2.85e-07 0 2.8505e-07 {vlo} 2.86e-07 {vlo} 2.8605e-07 0 2.875e-07 0 2.8755e-07 {vlo} 2.885e-07 {vlo}
+ 2.8855e-07 0 2.9e-07 0 2.9005e-07 {vlo} 2.91e-07 {vlo} 2.9105e-07 0 2.925e-07 0 2.9255e-07 {vlo} 2.935e-07 {vlo}
+ 2.9355e-07 0 2.95e-07 0 2.9505e-07 {vlo} 2.96e-07 {vlo} 2.9605e-07 0 2.975e-07 0 2.9755e-07 {vlo} 2.985e-07 {vlo}
+ 2.9855e-07 0 3e-07 0 3.0005e-07 {vlo} 3.01e-07 {vlo} 3.0105e-07 0 3.025e-07 0 3.0255e-07 {vlo} 3.035e-07 {vlo}
+ 3.0355e-07 0 3.05e-07 0 3.0505e-07 {vlo} 3.06e-07 {vlo} 3.0605e-07 0 3.075e-07 0 3.0755e-07 {vlo} 3.085e-07 {vlo}
+ 3.0855e-07 0 3.1e-07 0 3.1005e-07 {vlo} 3.11e-07 {vlo} 3.1105e-07 0 3.125e-07 0 3.1255e-07 {vlo} 3.135e-07 {vlo}
+ 3.1355e-07 0 3.15e-07 0 3.1505e-07 {vlo} 3.16e-07 {vlo} 3.1605e-07 0 3.175e-07 0 3.1755e-07 {vlo} 3.185e-07 {vlo}
+ 3.1855e-07 0 3.2e-07 0 3.2005e-07 {vlo} 3.21e-07 {vlo} 3.2105e-07 0 3.225e-07 0 3.2255e-07 {vlo} 3.235e-07 {vlo}
+ 3.2355e-07 0 3.25e-07 0 3.2505e-07 {vlo} 3.26e-07 {vlo} 3.2605e-07 0 3.275e-07 0 3.2755e-07 {vlo} 3.285e-07 {vlo}
+ 3.2855e-07 0 3.3e-07 0 3.3005e-07 {vlo} 3.31e-07 {vlo} 3.3105e-07 0 3.325e-07 0 3.3255e-07 {vlo} 3.335e-07 {vlo}
+ 3.3355e-07 0 3.35e-07 0 3.3505e-07 {vlo} 3.36e-07 {vlo} 3.3605e-07 0 3.375e-07 0 3.3755e-07 {vlo} 3.385e-07 {vlo}
+ 3.3855e-07 0 3.4e-07 0 3.4005e-07 {vlo} 3.41e-07 {vlo} 3.4105e-07 0 3.425e-07 0 3.4255e-07 {vlo} 3.435e-07 {vlo}
+ 3.4355e-07 0 3.45e-07 0 3.4505e-07 {vlo} 3.46e-07 {vlo} 3.4605e-07 0 3.475e-07 0 3.4755e-07 {vlo} 3.485e-07 {vlo}
+ 3.4855e-07 0 3.5e-07 0 3.5005e-07 {vlo} 3.51e-07 {vlo} 3.5105e-07 0 3.525e-07 0 3.5255e-07 {vlo} 3.535e-07 {vlo}
+ 3.5355e-07 0 3.55e-07 0 3.5505e-07 {vlo} 3.56e-07 {vlo} 3.5605e-07 0 3.575e-07 0 3.5755e-07 {vlo} 3.585e-07 {vlo}
+ 3.5855e-07 0 3.6e-07 0 3.6005e-07 {vlo} 3.61e-07 {vlo} 3.6105e-07 0 3.625e-07 0 3.6255e-07 {vlo} 3.635e-07 {vlo}
+ 3.6355e-07 0 3.65e-07 0 3.6505e-07 {vlo} 3.66e-07 {vlo} 3.6605e-07 0 3.675e-07 0 3.6755e-07 {vlo} 3.685e-07 {vlo}
+ 3.6855e-07 0 3.7e-07 0 3.7005e-07 {vlo} 3.71e-07 {vlo} 3.7105e-07 0 3.725e-07 0 3.7255e-07 {vlo} 3.735e-07 {vlo}
+ 3.7355e-07 0 3.75e-07 0 3.7505e-07 {vlo} 3.76e-07 {vlo} 3.7605e-07 0 3.775e-07 0 3.7755e-07 {vlo} 3.785e-07 {vlo}
+ 3.7855e-07 0 3.8e-07 0 3.8005e-07 {vlo} 3.81e-07 {vlo} 3.8105e-07 0 3.825e-07 0 3.8255e-07 {vlo} 3.835e-07 {vlo}
+ 3.8355e-07 0 3.85e-07 0 3.8505e-07 {vlo} 3.86e-07 {vlo} 3.8605e-07 0 3.875e-07 0 3.8755e-07 {vlo} 3.885e-07 {vlo}
+ 3.8855e-07 0 3.9e-07 0 3.9005e-07 {vlo} 3.91e-07 {vlo} 3.9105e-07 0 3.925e-07 0 3.9255e-07 {vlo} 3.935e-07 {vlo}
+ 3.9355e-07 0 3.95e-07 0 3.9505e-07 {vlo} 3.96e-07 {vlo} 3.9605e-07 0 3.975e-07 0 3.9755e-07 {vlo} 3.985e-07 {vlo}
+ 3.9855e-07 0 4e-07 0 4.0005e-07 {vlo} 4.01e-07 {vlo} 4.0105e-07 0 4.025e-07 0 4.0255e-07 {vlo} 4.035e-07 {vlo}
+ 4.0355e-07 0 4.05e-07 0 4.0505e-07 {vlo} 4.06e-07 {vlo} 4.0605e-07 0 4.075e-07 0 4.0755e-07 {vlo} 4.085e-07 {vlo}
+ 4.0855e-07 0 4.1e-07 0 4.1005e-07 {vlo} 4.11e-07 {vlo} 4.1105e-07 0 4.125e-07 0 4.1255e-07 {vlo} 4.135e-07 {vlo}
+ 4.1355e-07 0 4.15e-07 0 4.1505e-07 {vlo} 4.16e-07 {vlo} 4.1605e-07 0 4.175e-07 0 4.1755e-07 {vlo} 4.185e-07 {vlo}
+ 4.1855e-07 0 4.2e-07 0 4.2005e-07 {vlo} 4.21e-07 {vlo} 4.2105e-07 0 4.225e-07 0 4.2255e-07 {vlo} 4.235e-07 {vlo}
+ 4.2355e-07 0 4.25e-07 0 4.2505e-07 {vlo} 4.26e-07 {vlo} 4.2605e-07 0 4.275e-07 0 4.2755e-07 {vlo} 4.285e-07 {vlo}
+ 4.2855e-07 0 4.3e-07 0 4.3005e-07 {vlo} 4.31e-07 {vlo} 4.3105e-07 0 4.325e-07 0 4.3255e-07 {vlo} 4.335e-07 {vlo}
+ 4.3355e-07 0 4.35e-07 0 4.3505e-07 {vlo} 4.36e-07 {vlo} 4.3605e-07 0 4.375e-07 0 4.3755e-07 {vlo} 4.385e-07 {vlo}
+ 4.3855e-07 0 4.4e-07 0 4.4005e-07 {vlo} 4.41e-07 {vlo} 4.4105e-07 0 4.425e-07 0 4.4255e-07 {vlo} 4.435e-07 {vlo}
+ 4.4355e-07 0 4.45e-07 0 4.4505e-07 {vlo} 4.46e-07 {vlo} 4.4605e-07 0 4.475e-07 0 4.4755e-07 {vlo} 4.485e-07 {vlo}
+ 4.4855e-07 0 4.5e-07 0 4.5005e-07 {vlo} 4.51e-07 {vlo} 4.5105e-07 0 4.525e-07 0 4.5255e-07 {vlo} 4.535e-07 {vlo}
+ 4.5355e-07 0 4.55e-07 0 4.5505e-07 {vlo} 4.56e-07 {vlo} 4.5605e-07 0 4.575e-07 0 4.5755e-07 {vlo} 4.585e-07 {vlo}
+ 4.5855e-07 0 4.6e-07 0 4.6005e-07 {vlo} 4.61e-07 {vlo} 4.6105e-07 0 4.625e-07 0 4.6255e-07 {vlo} 4.635e-07 {vlo}
+ 4.6355e-07 0 4.65e-07 0 4.6505e-07 {vlo} 4.66e-07 {vlo} 4.6605e-07 0 4.675e-07 0 4.6755e-07 {vlo} 4.685e-07 {vlo}
+ 4.6855e-07 0 4.7e-07 0 4.7005e-07 {vlo} 4.71e-07 {vlo} 4.7105e-07 0 4.725e-07 0 4.7255e-07 {vlo} 4.735e-07 {vlo}
+ 4.7355e-07 0 4.75e-07 0 4.7505e-07 {vlo} 4.76e-07 {vlo} 4.7605e-07 0 4.775e-07 0 4.7755e-07 {vlo} 4.785e-07 {vlo}
+ 4.7855e-07 0 4.8e-07 0 4.8005e-07 {vlo} 4.81e-07 {vlo} 4.8105e-07 0 4.825e-07 0 4.8255e-07 {vlo} 4.835e-07 {vlo}
+ 4.8355e-07 0 4.85e-07 0 4.8505e-07 {vlo} 4.86e-07 {vlo} 4.8605e-07 0 4.875e-07 0 4.8755e-07 {vlo} 4.885e-07 {vlo}
+ 4.8855e-07 0 4.9e-07 0 4.9005e-07 {vlo} 4.91e-07 {vlo} 4.9105e-07 0 4.925e-07 0 4.9255e-07 {vlo} 4.935e-07 {vlo}
+ 4.9355e-07 0 4.95e-07 0 4.9505e-07 {vlo} 4.96e-07 {vlo} 4.9605e-07 0 4.975e-07 0 4.9755e-07 {vlo} 4.985e-07 {vlo}
+ 4.9855e-07 0 5e-07 0 5.0005e-07 {vlo} 5.01e-07 {vlo} 5.0105e-07 0 5.025e-07 0 5.0255e-07 {vlo} 5.035e-07 {vlo}
+ 5.0355e-07 0 5.05e-07 0 5.0505e-07 {vlo} 5.06e-07 {vlo} 5.0605e-07 0 5.075e-07 0 5.0755e-07 {vlo} 5.085e-07 {vlo}
+ 5.0855e-07 0 5.1e-07 0 5.1005e-07 {vlo} 5.11e-07 {vlo} 5.1105e-07 0 5.125e-07 0 5.1255e-07 {vlo} 5.135e-07 {vlo}
+ 5.1355e-07 0 5.15e-07 0 5.1505e-07 {vlo} 5.16e-07 {vlo} 5.1605e-07 0 5.175e-07 0 5.1755e-07 {vlo} 5.185e-07 {vlo}
+ 5.1855e-07 0 5.2e-07 0 5.2005e-07 {vlo} 5.21e-07 {vlo} 5.2105e-07 0 5.225e-07 0 5.2255e-07 {vlo} 5.235e-07 {vlo}
+ 5.2355e-07 0 5.25e-07 0 5.2505e-07 {vlo} 5.26e-07 {vlo} 5.2605e-07 0 5.275e-07 0 5.2755e-07 {vlo} 5.285e-07 {vlo}
+ 5.2855e-07 0 5.3e-07 0 5.3005e-07 {vlo} 5.31e-07 {vlo} 5.3105e-07 0 5.325e-07 0 5.3255e-07 {vlo} 5.335e-07 {vlo}
+ 5.3355e-07 0 5.35e-07 0 5.3505e-07 {vlo} 5.36e-07 {vlo} 5.3605e-07 0 5.375e-07 0 5.3755e-07 {vlo} 5.385e-07 {vlo}
+ 5.3855e-07 0 5.4e-07 0 5.4005e-07 {vlo} 5.41e-07 {vlo} 5.4105e-07 0 5.425e-07 0 5.4255e-07 {vlo} 5.435e-07 {vlo}
+ 5.4355e-07 0 5.45e-07 0 5.4505e-07 {vlo} 5.46e-07 {vlo} 5.4605e-07 0 5.475e-07 0 5.4755e-07 {vlo} 5.485e-07 {vlo}
+ 5.4855e-07 0 5.5e-07 0 5.5005e-07 {vlo} 5.51e-07 {vlo} 5.5105e-07 0 5.525e-07 0 5.5255e-07 {vlo} 5.535e-07 {vlo}
+ 5.5355e-07 0 5.55e-07 0 5.5505e-07 {vlo} 5.56e-07 {vlo} 5.5605e-07 0 5.575e-07 0 5.5755e-07 {vlo} 5.585e-07 {vlo}
+ 5.5855e-07 0 5.6e-07 0 5.6005e-07 {vlo} 5.61e-07 {vlo} 5.6105e-07 0 5.625e-07 0 5.6255e-07 {vlo} 5.635e-07 {vlo}
+ 5.6355e-07 0 5.65e-07 0 5.6505e-07 {vlo} 5.66e-07 {vlo} 5.6605e-07 0 5.675e-07 0 5.6755e-07 {vlo} 5.685e-07 {vlo}
+ 5.6855e-07 0 5.7e-07 0 5.7005e-07 {vlo} 5.71e-07 {vlo} 5.7105e-07 0 5.725e-07 0 5.7255e-07 {vlo} 5.735e-07 {vlo}
+ 5.7355e-07 0 5.75e-07 0 5.7505e-07 {vlo} 5.76e-07 {vlo} 5.7605e-07 0 5.775e-07 0 5.7755e-07 {vlo} 5.785e-07 {vlo}
+ 5.7855e-07 0 5.8e-07 0 5.8005e-07 {vlo} 5.81e-07 {vlo} 5.8105e-07 0 5.825e-07 0 5.8255e-07 {vlo} 5.835e-07 {vlo}
+ 5.8355e-07 0 5.85e-07 0 5.8505e-07 {vlo} 5.86e-07 {vlo} 5.8605e-07 0 5.875e-07 0 5.8755e-07 {vlo} 5.885e-07 {vlo}
+ 5.8855e-07 0 5.9e-07 0 5.9005e-07 {vlo} 5.91e-07 {vlo} 5.9105e-07 0 5.925e-07 0 5.9255e-07 {vlo} 5.935e-07 {vlo}
+ 5.9355e-07 0 5.95e-07 0 5.9505e-07 {vlo} 5.96e-07 {vlo} 5.9605e-07 0 5.975e-07 0 5.9755e-07 {vlo} 5.985e-07 {vlo}
+ 5.9855e-07 0 6e-07 0 6.0005e-07 {vlo} 6.01e-07 {vlo} 6.0105e-07 0 6.025e-07 0 6.0255e-07 {vlo} 6.035e-07 {vlo}
+ 6.0355e-07 0 6.05e-07 0 6.0505e-07 {vlo} 6.06e-07 {vlo} 6.0605e-07 0 6.075e-07 0 6.0755e-07 {vlo} 6.085e-07 {vlo}
+ 6.0855e-07 0 6.1e-07 0 6.1005e-07 {vlo} 6.11e-07 {vlo} 6.1105e-07 0 6.125e-07 0 6.1255e-07 {vlo} 6.135e-07 {vlo}
+ 6.1355e-07 0 6.15e-07 0 6.1505e-07 {vlo} 6.16e-07 {vlo} 6.1605e-07 0 6.175e-07 0 6.1755e-07 {vlo} 6.185e-07 {vlo}
+ 6.1855e-07 0 6.2e-07 0 6.2005e-07 {vlo} 6.21e-07 {vlo} 6.2105e-07 0 6.225e-07 0 6.2255e-07 {vlo} 6.235e-07 {vlo}
+ 6.2355e-07 0 6.25e-07 0 6.2505e-07 {vlo} 6.26e-07 {vlo} 6.2605e-07 0 6.275e-07 0 6.2755e-07 {vlo} 6.285e-07 {vlo}
+ 6.2855e-07 0 6.3e-07 0 6.3005e-07 {vlo} 6.31e-07 {vlo} 6.3105e-07 0 6.325e-07 0 6.3255e-07 {vlo} 6.335e-07 {vlo}
+ 6.3355e-07 0 6.35e-07 0 6.3505e-07 {vlo} 6.36e-07 {vlo} 6.3605e-07 0 6.375e-07 0 6.3755e-07 {vlo} 6.385e-07 {vlo}
+ 6.3855e-07 0 6.4e-07 0 6.4005e-07 {vlo} 6.41e-07 {vlo} 6.4105e-07 0 6.425e-07 0 6.4255e-07 {vlo} 6.435e-07 {vlo}
+ 6.4355e-07 0 6.45e-07 0 6.4505e-07 {vlo} 6.46e-07 {vlo} 6.4605e-07 0 6.475e-07 0 6.4755e-07 {vlo} 6.485e-07 {vlo}
+ 6.4855e-07 0 6.5e-07 0 6.5005e-07 {vlo} 6.51e-07 {vlo} 6.5105e-07 0 6.525e-07 0 6.5255e-07 {vlo} 6.535e-07 {vlo}
+ 6.5355e-07 0 6.55e-07 0 6.5505e-07 {vlo} 6.56e-07 {vlo} 6.5605e-07 0 6.575e-07 0 6.5755e-07 {vlo} 6.585e-07 {vlo}
+ 6.5855e-07 0 6.6e-07 0 6.6005e-07 {vlo} 6.61e-07 {vlo} 6.6105e-07 0 6.625e-07 0 6.6255e-07 {vlo} 6.635e-07 {vlo}
+ 6.6355e-07 0 6.65e-07 0 6.6505e-07 {vlo} 6.66e-07 {vlo} 6.6605e-07 0 6.675e-07 0 6.6755e-07 {vlo} 6.685e-07 {vlo}
+ 6.6855e-07 0 6.7e-07 0 6.7005e-07 {vlo} 6.71e-07 {vlo} 6.7105e-07 0 6.725e-07 0 6.7255e-07 {vlo} 6.735e-07 {vlo}
+ 6.7355e-07 0 6.75e-07 0 6.7505e-07 {vlo} 6.76e-07 {vlo} 6.7605e-07 0 6.775e-07 0 6.7755e-07 {vlo} 6.785e-07 {vlo}
+ 6.7855e-07 0 6.8e-07 0 6.8005e-07 {vlo} 6.81e-07 {vlo} 6.8105e-07 0 6.825e-07 0 6.8255e-07 {vlo} 6.835e-07 {vlo}
+ 6.8355e-07 0 6.85e-07 0 6.8505e-07 {vlo} 6.86e-07 {vlo} 6.8605e-07 0 6.875e-07 0 6.8755e-07 {vlo} 6.885e-07 {vlo}
+ 6.8855e-07 0 6.9e-07 0 6.9005e-07 {vlo} 6.91e-07 {vlo} 6.9105e-07 0 6.925e-07 0 6.9255e-07 {vlo} 6.935e-07 {vlo}
+ 6.9355e-07 0 6.95e-07 0 6.9505e-07 {vlo} 6.96e-07 {vlo} 6.9605e-07 0 6.975e-07 0 6.9755e-07 {vlo} 6.985e-07 {vlo}
+ 6.9855e-07 0 7e-07 0 7.0005e-07 {vlo} 7.01e-07 {vlo} 7.0105e-07 0 7.025e-07 0 7.0255e-07 {vlo} 7.035e-07 {vlo}
+ 7.0355e-07 0 7.05e-07 0 7.0505e-07 {vlo} 7.06e-07 {vlo} 7.0605e-07 0 7.075e-07 0 7.0755e-07 {vlo} 7.085e-07 {vlo}
+ 7.0855e-07 0 7.1e-07 0 7.1005e-07 {vlo} 7.11e-07 {vlo} 7.1105e-07 0 7.125e-07 0 7.1255e-07 {vlo} 7.135e-07 {vlo}
+ 7.1355e-07 0 7.15e-07 0 7.1505e-07 {vlo} 7.16e-07 {vlo} 7.1605e-07 0 7.175e-07 0 7.1755e-07 {vlo} 7.185e-07 {vlo}
+ 7.1855e-07 0 7.2e-07 0 7.2005e-07 {vlo} 7.21e-07 {vlo} 7.2105e-07 0 7.225e-07 0 7.2255e-07 {vlo} 7.235e-07 {vlo}
+ 7.2355e-07 0 7.25e-07 0 7.2505e-07 {vlo} 7.26e-07 {vlo} 7.2605e-07 0 7.275e-07 0 7.2755e-07 {vlo} 7.285e-07 {vlo}
+ 7.2855e-07 0 7.3e-07 0 7.3005e-07 {vlo} 7.31e-07 {vlo} 7.3105e-07 0 7.325e-07 0 7.3255e-07 {vlo} 7.335e-07 {vlo}
+ 7.3355e-07 0 7.35e-07 0 7.3505e-07 {vlo} 7.36e-07 {vlo} 7.3605e-07 0 7.375e-07 0 7.3755e-07 {vlo} 7.385e-07 {vlo}
+ 7.3855e-07 0 7.4e-07 0 7.4005e-07 {vlo} 7.41e-07 {vlo} 7.4105e-07 0 7.425e-07 0 7.4255e-07 {vlo} 7.435e-07 {vlo}
+ 7.4355e-07 0 7.45e-07 0 7.4505e-07 {vlo} 7.46e-07 {vlo} 7.4605e-07 0 7.475e-07 0 7.4755e-07 {vlo} 7.485e-07 {vlo}
+ 7.4855e-07 0 7.5e-07 0 7.5005e-07 {vlo} 7.51e-07 {vlo} 7.5105e-07 0 7.525e-07 0 7.5255e-07 {vlo} 7.535e-07 {vlo}
+ 7.5355e-07 0 7.55e-07 0 7.5505e-07 {vlo} 7.56e-07 {vlo} 7.5605e-07 0 7.575e-07 0 7.5755e-07 {vlo} 7.585e-07 {vlo}
+ 7.5855e-07 0 7.6e-07 0 7.6005e-07 {vlo} 7.61e-07 {vlo} 7.6105e-07 0 7.625e-07 0 7.6255e-07 {vlo} 7.635e-07 {vlo}
+ 7.6355e-07 0 7.65e-07 0 7.6505e-07 {vlo} 7.66e-07 {vlo} 7.6605e-07 0 7.675e-07 0 7.6755e-07 {vlo} 7.685e-07 {vlo}
+ 7.6855e-07 0 7.7e-07 0 7.7005e-07 {vlo} 7.71e-07 {vlo} 7.7105e-07 0 7.725e-07 0 7.7255e-07 {vlo} 7.735e-07 {vlo}
+ 7.7355e-07 0 7.75e-07 0 7.7505e-07 {vlo} 7.76e-07 {vlo} 7.7605e-07 0 7.775e-07 0 7.7755e-07 {vlo} 7.785e-07 {vlo}
+ 7.7855e-07 0 7.8e-07 0 7.8005e-07 {vlo} 7.81e-07 {vlo} 7.8105e-07 0 7.825e-07 0 7.8255e-07 {vlo} 7.835e-07 {vlo}
+ 7.8355e-07 0
+ )
Rgen gen rfin 50

.options method=gear reltol=1e-3 abstol=1e-12 vntol=1e-6 klu
.tran 5e-12 1.085e-06 0 5e-12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
run
linearize v(en) v(xdut.d) v(xdut.g) v(rfout) v(vlo) v(xdut.bias) v(xdut.pd)
wrdata wave.txt v(en) v(xdut.d) v(xdut.g) v(rfout) v(vlo) v(xdut.bias) v(xdut.pd)
.endc

.end
