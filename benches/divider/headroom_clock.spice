* ==============================================================================
* headroom_clock.spice   Clock steps of ratio 16 at tt
* ==============================================================================
vsrc src 0 pwl(
+ 0.000000e+00 0 1.265058e-10 0 1.385058e-10 0.7 1.897587e-10 0.7 2.017587e-10 0 2.530116e-10 0
+ 2.650116e-10 0.7 3.162645e-10 0.7 3.282645e-10 0 3.795174e-10 0 3.915174e-10 0.7 4.427703e-10 0.7
+ 4.547703e-10 0 5.060232e-10 0 5.180232e-10 0.7 5.692761e-10 0.7 5.812761e-10 0 6.325291e-10 0
+ 6.445291e-10 0.7 6.957820e-10 0.7 7.077820e-10 0 7.590349e-10 0 7.710349e-10 0.7 8.222878e-10 0.7
+ 8.342878e-10 0 8.855407e-10 0 8.975407e-10 0.7 9.487936e-10 0.7 9.607936e-10 0 1.012046e-09 0
+ 1.024046e-09 0.7 1.075299e-09 0.7 1.087299e-09 0 1.138552e-09 0 1.150552e-09 0.7 1.201805e-09 0.7
+ 1.213805e-09 0 1.265058e-09 0 1.277058e-09 0.7 1.328311e-09 0.7 1.340311e-09 0 1.391564e-09 0
+ 1.403564e-09 0.7 1.454817e-09 0.7 1.466817e-09 0 1.518070e-09 0 1.530070e-09 0.7 1.581323e-09 0.7
+ 1.593323e-09 0 1.644576e-09 0 1.656576e-09 0.7 1.707828e-09 0.7 1.719828e-09 0 1.771081e-09 0
+ 1.783081e-09 0.7 1.834334e-09 0.7 1.846334e-09 0 1.897587e-09 0 1.909587e-09 0.7 1.960840e-09 0.7
+ 1.972840e-09 0 2.024093e-09 0 2.036093e-09 0.7 2.087346e-09 0.7 2.099346e-09 0 2.150599e-09 0
+ 2.162599e-09 0.7 2.213852e-09 0.7 2.225852e-09 0 2.277105e-09 0 2.289105e-09 0.7 2.340357e-09 0.7
+ 2.352357e-09 0 2.403610e-09 0 2.415610e-09 0.7 2.466863e-09 0.7 2.478863e-09 0 2.530116e-09 0
+ 2.542116e-09 0.7 2.593369e-09 0.7 2.605369e-09 0 2.656622e-09 0 2.668622e-09 0.7 2.719875e-09 0.7
+ 2.731875e-09 0 2.783128e-09 0 2.795128e-09 0.7 2.846381e-09 0.7 2.858381e-09 0 2.909634e-09 0
+ 2.921634e-09 0.7 2.971344e-09 0.7 2.983344e-09 0 3.033054e-09 0 3.045054e-09 0.7 3.094764e-09 0.7
+ 3.106764e-09 0 3.156474e-09 0 3.168474e-09 0.7 3.218184e-09 0.7 3.230184e-09 0 3.279895e-09 0
+ 3.291895e-09 0.7 3.341605e-09 0.7 3.353605e-09 0 3.403315e-09 0 3.415315e-09 0.7 3.465025e-09 0.7
+ 3.477025e-09 0 3.526735e-09 0 3.538735e-09 0.7 3.588445e-09 0.7 3.600445e-09 0 3.650155e-09 0
+ 3.662155e-09 0.7 3.711866e-09 0.7 3.723866e-09 0 3.773576e-09 0 3.785576e-09 0.7 3.835286e-09 0.7
+ 3.847286e-09 0 3.896996e-09 0 3.908996e-09 0.7 3.958706e-09 0.7 3.970706e-09 0 4.020416e-09 0
+ 4.032416e-09 0.7 4.082127e-09 0.7 4.094127e-09 0 4.143837e-09 0 4.155837e-09 0.7 4.205547e-09 0.7
+ 4.217547e-09 0 4.267257e-09 0 4.279257e-09 0.7 4.328967e-09 0.7 4.340967e-09 0 4.390677e-09 0
+ 4.402677e-09 0.7 4.452387e-09 0.7 4.464387e-09 0 4.514098e-09 0 4.526098e-09 0.7 4.575808e-09 0.7
+ 4.587808e-09 0 4.637518e-09 0 4.649518e-09 0.7 4.699228e-09 0.7 4.711228e-09 0 4.760938e-09 0
+ 4.772938e-09 0.7 4.822648e-09 0.7 4.834648e-09 0 4.884358e-09 0 4.896358e-09 0.7 4.944599e-09 0.7
+ 4.956599e-09 0 5.004840e-09 0 5.016840e-09 0.7 5.065081e-09 0.7 5.077081e-09 0 5.125322e-09 0
+ 5.137322e-09 0.7 5.185563e-09 0.7 5.197563e-09 0 5.245804e-09 0 5.257804e-09 0.7 5.306045e-09 0.7
+ 5.318045e-09 0 5.366285e-09 0 5.378285e-09 0.7 5.426526e-09 0.7 5.438526e-09 0 5.486767e-09 0
+ 5.498767e-09 0.7 5.547008e-09 0.7 5.559008e-09 0 5.607249e-09 0 5.619249e-09 0.7 5.667490e-09 0.7
+ 5.679490e-09 0 5.727731e-09 0 5.739731e-09 0.7 5.787971e-09 0.7 5.799971e-09 0 5.848212e-09 0
+ 5.860212e-09 0.7 5.908453e-09 0.7 5.920453e-09 0 5.968694e-09 0 5.980694e-09 0.7 6.028935e-09 0.7
+ 6.040935e-09 0 6.089176e-09 0 6.101176e-09 0.7 6.149417e-09 0.7 6.161417e-09 0 6.209657e-09 0
+ 6.221657e-09 0.7 6.269898e-09 0.7 6.281898e-09 0 6.330139e-09 0 6.342139e-09 0.7 6.390380e-09 0.7
+ 6.402380e-09 0 6.450621e-09 0 6.462621e-09 0.7 6.510862e-09 0.7 6.522862e-09 0 6.571103e-09 0
+ 6.583103e-09 0.7 6.631344e-09 0.7 6.643344e-09 0 6.691584e-09 0 6.703584e-09 0.7 6.751825e-09 0.7
+ 6.763825e-09 0 6.812066e-09 0 6.824066e-09 0.7 6.870906e-09 0.7 6.882906e-09 0 6.929746e-09 0
+ 6.941746e-09 0.7 6.988586e-09 0.7 7.000586e-09 0 7.047426e-09 0 7.059426e-09 0.7 7.106266e-09 0.7
+ 7.118266e-09 0 7.165106e-09 0 7.177106e-09 0.7 7.223945e-09 0.7 7.235945e-09 0 7.282785e-09 0
+ 7.294785e-09 0.7 7.341625e-09 0.7 7.353625e-09 0 7.400465e-09 0 7.412465e-09 0.7 7.459305e-09 0.7
+ 7.471305e-09 0 7.518145e-09 0 7.530145e-09 0.7 7.576985e-09 0.7 7.588985e-09 0 7.635825e-09 0
+ 7.647825e-09 0.7 7.694665e-09 0.7 7.706665e-09 0 7.753505e-09 0 7.765505e-09 0.7 7.812345e-09 0.7
+ 7.824345e-09 0 7.871185e-09 0 7.883185e-09 0.7 7.930024e-09 0.7 7.942024e-09 0 7.988864e-09 0
+ 8.000864e-09 0.7 8.047704e-09 0.7 8.059704e-09 0 8.106544e-09 0 8.118544e-09 0.7 8.165384e-09 0.7
+ 8.177384e-09 0 8.224224e-09 0 8.236224e-09 0.7 8.283064e-09 0.7 8.295064e-09 0 8.341904e-09 0
+ 8.353904e-09 0.7 8.400744e-09 0.7 8.412744e-09 0 8.459584e-09 0 8.471584e-09 0.7 8.518424e-09 0.7
+ 8.530424e-09 0 8.577263e-09 0 8.589263e-09 0.7 8.636103e-09 0.7 8.648103e-09 0 8.694943e-09 0
+ 8.706943e-09 0.7 8.752446e-09 0.7 8.764446e-09 0 8.809949e-09 0 8.821949e-09 0.7 8.867451e-09 0.7
+ 8.879451e-09 0 8.924954e-09 0 8.936954e-09 0.7 8.982456e-09 0.7 8.994456e-09 0 9.039959e-09 0
+ 9.051959e-09 0.7 9.097462e-09 0.7 9.109462e-09 0 9.154964e-09 0 9.166964e-09 0.7 9.212467e-09 0.7
+ 9.224467e-09 0 9.269970e-09 0 9.281970e-09 0.7 9.327472e-09 0.7 9.339472e-09 0 9.384975e-09 0
+ 9.396975e-09 0.7 9.442478e-09 0.7 9.454478e-09 0 9.499980e-09 0 9.511980e-09 0.7 9.557483e-09 0.7
+ 9.569483e-09 0 9.614986e-09 0 9.626986e-09 0.7 9.672488e-09 0.7 9.684488e-09 0 9.729991e-09 0
+ 9.741991e-09 0.7 9.787493e-09 0.7 9.799493e-09 0 9.844996e-09 0 9.856996e-09 0.7 9.902499e-09 0.7
+ 9.914499e-09 0 9.960001e-09 0 9.972001e-09 0.7 1.001750e-08 0.7 1.002950e-08 0 1.007501e-08 0
+ 1.008701e-08 0.7 1.013251e-08 0.7 1.014451e-08 0 1.019001e-08 0 1.020201e-08 0.7 1.024751e-08 0.7
+ 1.025951e-08 0 1.030502e-08 0 1.031702e-08 0.7 1.036252e-08 0.7 1.037452e-08 0 1.042002e-08 0
+ 1.043202e-08 0.7 1.047753e-08 0.7 1.048953e-08 0 1.053503e-08 0 1.054703e-08 0.7 1.059125e-08 0.7
+ 1.060325e-08 0 1.064748e-08 0 1.065948e-08 0.7 1.070370e-08 0.7 1.071570e-08 0 1.075993e-08 0
+ 1.077193e-08 0.7 1.081615e-08 0.7 1.082815e-08 0 1.087238e-08 0 1.088438e-08 0.7 1.092860e-08 0.7
+ 1.094060e-08 0 1.098483e-08 0 1.099683e-08 0.7 1.104105e-08 0.7 1.105305e-08 0 1.109728e-08 0
+ 1.110928e-08 0.7 1.115350e-08 0.7 1.116550e-08 0 1.120973e-08 0 1.122173e-08 0.7 1.126595e-08 0.7
+ 1.127795e-08 0 1.132218e-08 0 1.133418e-08 0.7 1.137840e-08 0.7 1.139040e-08 0 1.143462e-08 0
+ 1.144662e-08 0.7 1.149085e-08 0.7 1.150285e-08 0 1.154707e-08 0 1.155907e-08 0.7 1.160330e-08 0.7
+ 1.161530e-08 0 1.165952e-08 0 1.167152e-08 0.7 1.171575e-08 0.7 1.172775e-08 0 1.177197e-08 0
+ 1.178397e-08 0.7 1.182820e-08 0.7 1.184020e-08 0 1.188442e-08 0 1.189642e-08 0.7 1.194065e-08 0.7
+ 1.195265e-08 0 1.199687e-08 0 1.200887e-08 0.7 1.205310e-08 0.7 1.206510e-08 0 1.210932e-08 0
+ 1.212132e-08 0.7 1.216555e-08 0.7 1.217755e-08 0 1.222177e-08 0 1.223377e-08 0.7 1.227800e-08 0.7
+ 1.229000e-08 0)
