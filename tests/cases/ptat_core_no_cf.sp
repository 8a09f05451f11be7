* cf left out
xrf CTRL PGATE VSS rhigh w=0.5u l=60u
xrfia VA INN VSS rppd w=2u l=20u
xcfia INN TAIL cap_cmim w=12u l=12u
xcfib INP TAIL cap_cmim w=12u l=12u
xcqa VA VSS cap_cmim w=18u l=18u
xcqb VB VSS cap_cmim w=18u l=18u
