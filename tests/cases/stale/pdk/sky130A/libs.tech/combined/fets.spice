.model fake_nfet nmos level=1 vto=0.45
.model fake_pfet pmos level=1 vto=-0.45
