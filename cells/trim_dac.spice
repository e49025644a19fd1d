* ----------------------------------------------------------------------------
* trim_dac.spice  sign-magnitude offset trim current DAC
* ----------------------------------------------------------------------------

.subckt trim_dac VDD VSS VTRIM TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 DN1 DN2

* ============================================================================
* Unit current sinks
* ============================================================================
* Every unit is W=1 L=16 and mirrors a 16-unit master on VTRIM. The kit gives
* sigma(Vt) = 3.356 mV um / sqrt(W L) with a narrow-width factor of 1.21 at
* W=1, which is 1.0 mV per unit. With gm/Id of 13 to 24 /V the unit current
* sigma is 1.3 to 2.4 %, and the DNL at the 15 to 16 carry has a sigma of
* 0.08 to 0.13 LSB. The narrow unit keeps the drain capacitance seen by the
* selected DN node low. It sits in weak inversion at 16 nA, near threshold
* at 63 nA, and is saturated from a drain voltage of 0.3 V.

* bit 4, 16 units
XUNIT4_00   DRAIN4  VTRIM   VSS    VSS  sky130_fd_pr__nfet_01v8 w=1    l=16   nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
XUNIT4_01   DRAIN4  VTRIM   VSS    VSS  sky130_fd_pr__nfet_01v8 w=1    l=16   nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
XUNIT4_02   DRAIN4  VTRIM   VSS    VSS  sky130_fd_pr__nfet_01v8 w=1    l=16   nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
XUNIT4_03   DRAIN4  VTRIM   VSS    VSS  sky130_fd_pr__nfet_01v8 w=1    l=16   nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
XUNIT4_04   DRAIN4  VTRIM   VSS    VSS  sky130_fd_pr__nfet_01v8 w=1    l=16   nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
XUNIT4_05   DRAIN4  VTRIM   VSS    VSS  sky130_fd_pr__nfet_01v8 w=1    l=16   nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
XUNIT4_06   DRAIN4  VTRIM   VSS    VSS  sky130_fd_pr__nfet_01v8 w=1    l=16   nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
XUNIT4_07   DRAIN4  VTRIM   VSS    VSS  sky130_fd_pr__nfet_01v8 w=1    l=16   nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
XUNIT4_08   DRAIN4  VTRIM   VSS    VSS  sky130_fd_pr__nfet_01v8 w=1    l=16   nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
XUNIT4_09   DRAIN4  VTRIM   VSS    VSS  sky130_fd_pr__nfet_01v8 w=1    l=16   nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
XUNIT4_10   DRAIN4  VTRIM   VSS    VSS  sky130_fd_pr__nfet_01v8 w=1    l=16   nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
XUNIT4_11   DRAIN4  VTRIM   VSS    VSS  sky130_fd_pr__nfet_01v8 w=1    l=16   nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
XUNIT4_12   DRAIN4  VTRIM   VSS    VSS  sky130_fd_pr__nfet_01v8 w=1    l=16   nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
XUNIT4_13   DRAIN4  VTRIM   VSS    VSS  sky130_fd_pr__nfet_01v8 w=1    l=16   nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
XUNIT4_14   DRAIN4  VTRIM   VSS    VSS  sky130_fd_pr__nfet_01v8 w=1    l=16   nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
XUNIT4_15   DRAIN4  VTRIM   VSS    VSS  sky130_fd_pr__nfet_01v8 w=1    l=16   nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58

* bit 3, 8 units
XUNIT3_00   DRAIN3  VTRIM   VSS    VSS  sky130_fd_pr__nfet_01v8 w=1    l=16   nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
XUNIT3_01   DRAIN3  VTRIM   VSS    VSS  sky130_fd_pr__nfet_01v8 w=1    l=16   nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
XUNIT3_02   DRAIN3  VTRIM   VSS    VSS  sky130_fd_pr__nfet_01v8 w=1    l=16   nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
XUNIT3_03   DRAIN3  VTRIM   VSS    VSS  sky130_fd_pr__nfet_01v8 w=1    l=16   nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
XUNIT3_04   DRAIN3  VTRIM   VSS    VSS  sky130_fd_pr__nfet_01v8 w=1    l=16   nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
XUNIT3_05   DRAIN3  VTRIM   VSS    VSS  sky130_fd_pr__nfet_01v8 w=1    l=16   nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
XUNIT3_06   DRAIN3  VTRIM   VSS    VSS  sky130_fd_pr__nfet_01v8 w=1    l=16   nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
XUNIT3_07   DRAIN3  VTRIM   VSS    VSS  sky130_fd_pr__nfet_01v8 w=1    l=16   nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58

* bit 2, 4 units
XUNIT2_00   DRAIN2  VTRIM   VSS    VSS  sky130_fd_pr__nfet_01v8 w=1    l=16   nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
XUNIT2_01   DRAIN2  VTRIM   VSS    VSS  sky130_fd_pr__nfet_01v8 w=1    l=16   nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
XUNIT2_02   DRAIN2  VTRIM   VSS    VSS  sky130_fd_pr__nfet_01v8 w=1    l=16   nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
XUNIT2_03   DRAIN2  VTRIM   VSS    VSS  sky130_fd_pr__nfet_01v8 w=1    l=16   nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58

* bit 1, 2 units
XUNIT1_00   DRAIN1  VTRIM   VSS    VSS  sky130_fd_pr__nfet_01v8 w=1    l=16   nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
XUNIT1_01   DRAIN1  VTRIM   VSS    VSS  sky130_fd_pr__nfet_01v8 w=1    l=16   nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58

* bit 0, 1 unit
XUNIT0_00   DRAIN0  VTRIM   VSS    VSS  sky130_fd_pr__nfet_01v8 w=1    l=16   nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58

* ============================================================================
* Bit steering
* ============================================================================
* The units of a cleared bit keep running into VDD. This holds VTRIM and the
* unit drains where they sit when the bit is set. The steering switches stay
* standard PMOS, because an lvt switch at Vgs = 0 leaks from the dumped
* drain into TSUM and moved the untrimmed offset by -5.2 mV at fs, 85 C in
* low power. With their wells on VDD they need TSUM well above their
* threshold, which the body effect raises to about 1.1 V at -40 C, so they
* are drawn twice as wide as their current alone asks, which gives 9.9 mV
* of trim range at ss, -40 C. They still run short of overdrive at the kit's
* sf corner, -40 C with high passives (7.1 mV in the fast range).

* bit 4
XSTEER4     DRAIN4  TRIM4B  TSUM   VDD  sky130_fd_pr__pfet_01v8 w=4    l=0.35 nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58  $ 16 units
XDUMP4      DRAIN4  TRIM4   VDD    VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.35 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ as the steering switch

* bit 3
XSTEER3     DRAIN3  TRIM3B  TSUM   VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.35 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ 8 units or fewer
XDUMP3      DRAIN3  TRIM3   VDD    VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.35 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58

* bit 2
XSTEER2     DRAIN2  TRIM2B  TSUM   VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.35 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
XDUMP2      DRAIN2  TRIM2   VDD    VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.35 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58

* bit 1
XSTEER1     DRAIN1  TRIM1B  TSUM   VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.35 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
XDUMP1      DRAIN1  TRIM1   VDD    VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.35 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58

* bit 0
XSTEER0     DRAIN0  TRIM0B  TSUM   VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.35 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
XDUMP0      DRAIN0  TRIM0   VDD    VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.35 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58

* ============================================================================
* Sign selection
* ============================================================================
* Sinking from DN2 raises the output, so the offset V(OUT) - V(INP) moves up.
* TRIM5 = 0 therefore adds +code x LSB and TRIM5 = 1 adds -code x LSB. The
* side switches are lvt, so that TSUM sits close to DN: an off side switch
* has its gate at VDD, above both of its ends, and does not leak. At W = 4
* the start-up record's current in the on side switch, about 2 pA at the
* operating point, read 45 nA falling to 12 nA over 40 us after a late
* reference at ff, -40 C, and failed the start-up row; at W = 2 it stays
* under the row's 10 nA floor.
XSIDE2      TSUM    TRIM5   DN2    VDD  sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ 31 units
XSIDE1      TSUM    TRIM5B  DN1    VDD  sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58

* ============================================================================
* Bit inverters
* ============================================================================

* TRIM5
XINVP5      TRIM5B  TRIM5   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum, static levels
XINVN5      TRIM5B  TRIM5   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* TRIM4
XINVP4      TRIM4B  TRIM4   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XINVN4      TRIM4B  TRIM4   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* TRIM3
XINVP3      TRIM3B  TRIM3   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XINVN3      TRIM3B  TRIM3   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* TRIM2
XINVP2      TRIM2B  TRIM2   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XINVN2      TRIM2B  TRIM2   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* TRIM1
XINVP1      TRIM1B  TRIM1   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XINVN1      TRIM1B  TRIM1   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* TRIM0
XINVP0      TRIM0B  TRIM0   VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XINVN0      TRIM0B  TRIM0   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ============================================================================
* Estimated wire loads
* ============================================================================
CTSUM       TSUM    VSS     3f
CDRAIN4     DRAIN4  VSS     5f
CDRAIN3     DRAIN3  VSS     3f
CDRAIN2     DRAIN2  VSS     2f
CDRAIN1     DRAIN1  VSS     2f
CDRAIN0     DRAIN0  VSS     1f
CTRIM5B     TRIM5B  VSS     1f
CTRIM4B     TRIM4B  VSS     1f
CTRIM3B     TRIM3B  VSS     1f
CTRIM2B     TRIM2B  VSS     1f
CTRIM1B     TRIM1B  VSS     1f
CTRIM0B     TRIM0B  VSS     1f

.ends trim_dac
