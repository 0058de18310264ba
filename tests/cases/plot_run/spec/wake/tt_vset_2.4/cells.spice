* The cells of bench wake
* gdrv, extracted by Magic
.subckt gdrv IN EN VIN VSS GHP GHN GL
.ends gdrv

* pstage, extracted by the project
* pstage
.subckt pstage VIN VSS CFP CFN LX G1 G2P G2N G3 G4
.ends pstage

* la
.subckt la VIN VSS VENV VFB VOUT EN ENB IB GP GN
.ends la
