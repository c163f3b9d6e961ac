* Ideal DVCC with an offset sampler
* Ideal sources model the cell for the bench tests only. They are never part of a signed-off block.
.subckt dvcc Y1 Y2 XREF X XB Z INC RX AZ IBIAS VDD VSS
.param gminc=10u gmdec=20u errinc=200n errdec=-150n injinc=1n injdec=-2n

* load Y1, tie it to Y2 through 10 kohm while AZ is asserted
ry1 Y1 VSS 1meg
btie Y1 Y2 i = v(Y1, Y2) / 10k / (1 + exp((v(VDD) / 2 - v(AZ)) / 0.005))

* drive X and XB
bx X VSS v = v(XREF) + v(Y1, Y2)
bxb XB VSS v = v(XREF) - v(Y1, Y2)

* sample: while AZ is high the hold node follows the level that cancels the
* error of the direction in use
bgm gm VSS v = (v(INC) > v(VDD) / 2) ? gminc : gmdec
berr err VSS v = (v(INC) > v(VDD) / 2) ? errinc : errdec
btarget target VSS v = 0.8 + v(err) / v(gm)
bswitch target HOLD i = (v(target) - v(HOLD)) / (1 + exp((v(VDD) / 2 - v(AZ)) / 0.005))
chold HOLD VSS 1.8p

* Inject charge through 0.05 fF from an edge that rises as AZ falls through
* 0.3 V, like the pfet gate's edge that follows the opening of the switch.
* The hold node is floating by then and takes its whole share.
bkick kick VSS v = v(VDD) / (1 + exp((v(AZ) - 0.3) / 0.005))
cinject kick HOLD 0.05f

binject inject VSS v = (v(INC) > v(VDD) / 2) ? injinc : injdec

* leak 20 pA into the hold node
ileak VSS HOLD 20p

* push the uncancelled error and the injection out of Z while AZ is low
bz VSS Z i = (v(AZ) < v(VDD) / 2) ? (v(err) - v(gm) * (v(HOLD) - 0.8) + v(inject)) : 0
rzi ZI VSS 1meg
izi VSS ZI 0.85u

* load IBIAS and draw the supply
rbias IBIAS VSS 100k
isupply VDD VSS 12u
.ends dvcc
