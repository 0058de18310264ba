* ======================================================================
* board.spice    package pins, off-chip parts and the modulator
* ======================================================================
* Every pin reaches the die through 0.5 nH and 50 mohm. The inductor and
* the flying capacitor are scaled by the corner's lscale and cfscale.
* The deck includes the modulator it needs: spice/etm_top.spice with the
* cosimulated controller, or spice/etm_top_cells.spice with its cells.

.param lnom   = 47u
.param ldcr   = 1
.param lq     = 25
.param cfnom  = 56n
.param cfesr  = 20m
.param cfesl  = 0.4n
.param lpin   = 0.5n
.param rpin   = 50m

.subckt etm_board VBAT V18 VENV_B VOUT_B EN_B CLK_B RST_B READY_B

* ----------------------------------------------------------------------
* Package pins
* ----------------------------------------------------------------------
lp_vin   VBAT    p_vin   {lpin}
rp_vin   p_vin   vin     {rpin}
lp_v18   V18     p_v18   {lpin}
rp_v18   p_v18   vdd18   {rpin}
lp_gnd   0       p_gnd   {lpin}
rp_gnd   p_gnd   dgnd    {rpin}
lp_venv  VENV_B  p_venv  {lpin}
rp_venv  p_venv  venv    {rpin}
lp_vout  VOUT_B  p_vout  {lpin}
rp_vout  p_vout  vout    {rpin}
lp_lx    LX_B    p_lx    {lpin}
rp_lx    p_lx    lx      {rpin}
lp_cfp   CFP_B   p_cfp   {lpin}
rp_cfp   p_cfp   cfp     {rpin}
lp_cfn   CFN_B   p_cfn   {lpin}
rp_cfn   p_cfn   cfn     {rpin}
lp_en    EN_B    p_en    {lpin}
rp_en    p_en    en      {rpin}
lp_clk   CLK_B   p_clk   {lpin}
rp_clk   p_clk   clk     {rpin}
lp_rst   RST_B   p_rst   {lpin}
rp_rst   p_rst   rst_n   {rpin}
lp_ready READY_B p_ready {lpin}
rp_ready p_ready ready   {rpin}

* Pad and ESD capacitance of the signal pins and VDD18
cpad_en    en    dgnd 1p
cpad_clk   clk   dgnd 1p
cpad_rst   rst_n dgnd 1p
cpad_ready ready dgnd 1p
cpad_venv  venv  dgnd 1p
cpad_v18   vdd18 dgnd 1p

* ----------------------------------------------------------------------
* Board
* ----------------------------------------------------------------------
* VIN decoupling
cb_vin  VBAT cb_vin_n 1u
rb_vin  cb_vin_n 0 10m

* Inductor: DCR in series, Q = 25 at 5 MHz from a parallel loss
lout    LX_B lout_n {lnom*lscale}
rout    lout_n VOUT_B {ldcr}
rqout   LX_B VOUT_B {lq*6.2831853*5e6*lnom*lscale}

* Flying capacitor; its own voltage is V(CFP_B) - V(CF_BOTTOM)
cfly    CFP_B cf_bottom {cfnom*cfscale}
rfly    cf_bottom cf_esl {cfesr}
lfly    cf_esl CFN_B {cfesl}

* ----------------------------------------------------------------------
* Modulator
* ----------------------------------------------------------------------
xtop vin vdd18 dgnd venv vout lx cfp cfn en clk rst_n ready etm_top

.ends etm_board
