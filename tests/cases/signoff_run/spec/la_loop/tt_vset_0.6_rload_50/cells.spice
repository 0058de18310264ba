* The cells of bench la_loop
* la
.subckt la VIN VSS VENV VFB VOUT EN ENB IB GP GN
.ends la

* bias
.subckt bias VIN VSS VDD18 EN ENB RDY IBLA IBHC IBFC
.ends bias
