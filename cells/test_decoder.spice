* test channel decoder, sg13g2 standard cells on VDRV

.subckt test_decoder TEN TSEL0 TSEL1 CH0 CH1 CH2 CH3 DETEN VDRV VSS

* input complements
xinvten TENB TEN VDRV VSS sg13g2_inv_1
xinvsel0 SEL0B TSEL0 VDRV VSS sg13g2_inv_1
xinvsel1 SEL1B TSEL1 VDRV VSS sg13g2_inv_1

* delayed select
* A channel is on only while TSEL and its copy three delay cells later both name
* it, so the old channel drops within a gate and the new one rises about 1.2 ns
* later, which covers the level shifters turning the old mux switch off slower
* than the new one on. The path has no feedback, so its DC state is defined.
xdly0a DLY0A TSEL0 VDRV VSS sg13g2_dlygate4sd3_1
xdly0b DLY0B DLY0A VDRV VSS sg13g2_dlygate4sd3_1
xdly0c SEL0D DLY0B VDRV VSS sg13g2_dlygate4sd3_1
xdly1a DLY1A TSEL1 VDRV VSS sg13g2_dlygate4sd3_1
xdly1b DLY1B DLY1A VDRV VSS sg13g2_dlygate4sd3_1
xdly1c SEL1D DLY1B VDRV VSS sg13g2_dlygate4sd3_1
xinvsel0d SEL0DB SEL0D VDRV VSS sg13g2_inv_1
xinvsel1d SEL1DB SEL1D VDRV VSS sg13g2_inv_1

* channel outputs, TEN and both selects
xlate0 LATE0B SEL1DB SEL0DB VDRV VSS sg13g2_nand2_1
xlate1 LATE1B SEL1DB SEL0D VDRV VSS sg13g2_nand2_1
xlate2 LATE2B SEL1D SEL0DB VDRV VSS sg13g2_nand2_1
xlate3 LATE3B SEL1D SEL0D VDRV VSS sg13g2_nand2_1
xch0 CH0 TENB TSEL1 TSEL0 LATE0B VDRV VSS sg13g2_nor4_1
xch1 CH1 TENB TSEL1 SEL0B LATE1B VDRV VSS sg13g2_nor4_1
xch2 CH2 TENB SEL1B TSEL0 LATE2B VDRV VSS sg13g2_nor4_1
xch3 CH3 TENB SEL1B SEL0B LATE3B VDRV VSS sg13g2_nor4_1

* detector enable
xdeten DETEN TEN VDRV VSS sg13g2_buf_1
.ends test_decoder
