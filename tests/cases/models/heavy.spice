* legacy devices that no cell uses
.option tnom=27
.param heavy_gain = 3
.subckt heavy_rf d g s b
m0 d g s b heavy_nmos w=10u l=1u
.model heavy_nmos nmos level=1 vto=0.7 kp={base_kp*heavy_gain}
.ends heavy_rf
