* test channel decoder, sg13g2 standard cells on VDRV

.subckt test_decoder TEN TSEL0 TSEL1 CH0 CH1 CH2 CH3 DETEN VDRV VSS

* input complements
xinvten TENB TEN VDRV VSS sg13g2_inv_1
xinvsel0 SEL0B TSEL0 VDRV VSS sg13g2_inv_1
xinvsel1 SEL1B TSEL1 VDRV VSS sg13g2_inv_1

* one-hot decode, gated by TEN
xdec0 DEC0 TENB TSEL1 TSEL0 VDRV VSS sg13g2_nor3_1
xdec1 DEC1 TENB TSEL1 SEL0B VDRV VSS sg13g2_nor3_1
xdec2 DEC2 TENB SEL1B TSEL0 VDRV VSS sg13g2_nor3_1
xdec3 DEC3 TENB SEL1B SEL0B VDRV VSS sg13g2_nor3_1

* break before make
* A channel rises only after every other channel has been low for three delay cells,
* which covers the level shifters turning the old mux switch off slower than the new one on.
xdly0a DLY0A CH0 VDRV VSS sg13g2_dlygate4sd3_1
xdly0b DLY0B DLY0A VDRV VSS sg13g2_dlygate4sd3_1
xdly0c DLY0 DLY0B VDRV VSS sg13g2_dlygate4sd3_1
xdly1a DLY1A CH1 VDRV VSS sg13g2_dlygate4sd3_1
xdly1b DLY1B DLY1A VDRV VSS sg13g2_dlygate4sd3_1
xdly1c DLY1 DLY1B VDRV VSS sg13g2_dlygate4sd3_1
xdly2a DLY2A CH2 VDRV VSS sg13g2_dlygate4sd3_1
xdly2b DLY2B DLY2A VDRV VSS sg13g2_dlygate4sd3_1
xdly2c DLY2 DLY2B VDRV VSS sg13g2_dlygate4sd3_1
xdly3a DLY3A CH3 VDRV VSS sg13g2_dlygate4sd3_1
xdly3b DLY3B DLY3A VDRV VSS sg13g2_dlygate4sd3_1
xdly3c DLY3 DLY3B VDRV VSS sg13g2_dlygate4sd3_1

xfree0 FREE0 DLY1 DLY2 DLY3 VDRV VSS sg13g2_nor3_1
xfree1 FREE1 DLY0 DLY2 DLY3 VDRV VSS sg13g2_nor3_1
xfree2 FREE2 DLY0 DLY1 DLY3 VDRV VSS sg13g2_nor3_1
xfree3 FREE3 DLY0 DLY1 DLY2 VDRV VSS sg13g2_nor3_1

* channel outputs
xch0 CH0 DEC0 FREE0 VDRV VSS sg13g2_and2_1
xch1 CH1 DEC1 FREE1 VDRV VSS sg13g2_and2_1
xch2 CH2 DEC2 FREE2 VDRV VSS sg13g2_and2_1
xch3 CH3 DEC3 FREE3 VDRV VSS sg13g2_and2_1

* detector enable
xdeten DETEN TEN VDRV VSS sg13g2_buf_1
.ends test_decoder
