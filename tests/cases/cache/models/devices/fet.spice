.model fake_nmos nmos level=1 vto=0.45
.model fake_pmos pmos level=1 vto=-0.45
