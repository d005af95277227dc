states {{!A&!X 200.0} {A&X 100.0}} transients 0 cpu_s 0.1 wall_s 0.1
