* wispram self-timing: clock buffer, access latch, write phases, replica sense timing

.subckt timing CLK CEQ WEQ WEQB TRIM0 TRIM1 TRIM2 VREF RBL RWL CLKI CLKB PREB WLEN WL2EN W0EN W1EN SAE VDDK VDDH VDD VSS

* clock buffer for the 22 input flops, on the flops' supply
xck0 CLK ck0 VDDK VSS inv4
xck1 ck0 CLKI VDDK VSS inv16
xck2 CLKI CLKB VDDK VSS inv16

* start window
* The window opens six gates after CLKI, later than the flops' clock-to-Q, so that
* an old CEQ of 1 can never start a cycle whose CE was sampled low. At four gates
* a falling CEQ still stood above half supply 20 ps into the window at slow.
xsw1 CLKI sw1 VDD VSS inv
xsw2 sw1 sw2 VDD VSS inv
xsw3 sw2 sw3 VDD VSS inv
xsw4 sw3 sw4 VDD VSS inv
xsw5 sw4 sw5 VDD VSS inv
xsw6 sw5 sw6 VDD VSS inv
xsw7 sw6 sw7 VDD VSS inv
xsw8 sw7 sw8 VDD VSS inv
xsw9 sw8 sw9 VDD VSS inv
xsw10 sw9 sw10 VDD VSS inv
xsw11 sw10 sw11 VDD VSS inv
xset sw6 sw11 CEQ setb VDD VSS nand3

* access latch, buffered for its fanout
* Drivers on VDDH rest low in standby and are held there by their NMOS when the header is off.
xact1 setb actb act VDD VSS nand2
xact2 act rstb actb VDD VSS nand2
xacb1 act actn VDD VSS inv
xacb2 actn actd VDDH VSS inv4

* delay line: T1 address settled, T2 end of phase 1 and read timeout,
* T3 end of restore, T4 end of phase 2
xt1a actd t1n VDD VSS inv
xt1b t1n t1 VDDH VSS inv4
xt2 t1 actd t2 t2b VDD VSS dly
xt3 t2 actd t3 t3b VDD VSS dly
xt4 t3 actd t4 t4b VDD VSS dly

* word-line enables
* SAE ends WLEN at once in a read; it never fires in a write.
* WLEN and WL2EN stay on inv4: inv16 drivers closed the word line 55 ps sooner at fast
* but cost 0.1 pJ a read and 0.2 pJ a write themselves.
xwle saeb t1 t2b wlenb VDD VSS nand3
xwld wlenb WLEN VDDH VSS inv4
xw0e t1 t2b WEQ w0enb VDD VSS nand3
xw0d w0enb W0EN VDDH VSS inv4
xw1e t3 t4b WEQ w1enb VDD VSS nand3
xw1d w1enb W1EN VDDH VSS inv4
xw2d w1enb WL2EN VDDH VSS inv4

* precharge off during the access, on again in the restore gap of a write
* Three NAND2 in parallel make one gate of three times the drive for the PREB driver.
xpr1 t2 t3b WEQ nrestore VDD VSS nand3
xpr2 actd nrestore prebn VDD VSS nand2
xpr3 actd nrestore prebn VDD VSS nand2
xpr4 actd nrestore prebn VDD VSS nand2
xpr5 prebn PREB VDDH VSS inv16

* end of access: amplifiers latched, read timeout, or end of phase 2
xrs1 WEQB t2 rto VDD VSS nand2
xrs2 WEQ t4 wend VDD VSS nand2
xrs3 doneb rto wend rst VDD VSS nand3
xrs4 rst rstb VDD VSS inv

* replica column: precharge, word line, trim load and trip
* The replica word line starts from T1 at the same gate depth as the real word lines, so that the
* replica's discharge and the SAE path together place SAE after WL by a share of the cell's
* own discharge. Its fixed load in rbltrim sets code 0; k and that load were set on the model
* bench's short read at slow, sf and fast, with the drawn periphery extracted.
xrpc RBL PREB VSS VSS VSS VSS VDD VSS column

* RWL comes from a word-line row of its own, so its gate and driver match the array's rows.
* The pair holds it back by two gates, as WLEN's gate and driver hold the rows.
xrdl1 t1 rwl_delay_n VDD VSS inv
xrdl2 rwl_delay_n rwl_delay VDD VSS inv
xrwr rwl_delay 0 saeb WEQB RWL rwl2_idle VDDH VDD VSS wlrow
xrtr RBL TRIM0 TRIM1 TRIM2 VDD VSS rbltrim
xtrip RBL trip VDD VSS inv

* sense enable: reads only, held until the access latch clears
xsae1 trip actd WEQB saeb VDD VSS nand3
xsae2 trip actd WEQB saeb VDD VSS nand3
xsae3 trip actd WEQB saeb VDD VSS nand3
xsad saeb SAE VDDH VSS inv16

* dummy amplifier on the replica line, for completion
* Four more gates of delay cover the slowest real amplifier, which resolves from tens of mV
* where the dummy resolves from half the supply.
xdsa RBL VREF PREB SAE dq dso VDD VSS senseamp
xdn1 dso dn1 VDD VSS inv
xdn2 dn1 dn2 VDD VSS inv
xdn3 dn2 dn3 VDD VSS inv
xdn4 dn3 doneb VDD VSS inv

.ends
