*------------------------------------------------------------------------------
* envelope_tt.spice   envelope model card fitted at tt
*------------------------------------------------------------------------------
* Generated, not hand-written: the model_card.spice that benches/model.tcl
* wrote in 'signoff sim signoff/morrow_pierce.toml model --corner tt', with the
* core from its merged extraction. The logic testbench runs the model with it.
* envelope model fitted by benches/model.tcl at corner tt
.model envelope saw_envelope vhigh=1.8
+ a1=0.0001
+ a2=0.001
+ a3=0.0025
+ a4=0.004
+ a5=0.0055
+ a6=0.008
+ r8_1=105.365
+ x8_1=-29.836
+ d8_1=-0.0258448
+ r8_2=64.1742
+ x8_2=5.03646
+ d8_2=0.00280623
+ r8_3=24.6472
+ x8_3=-1.10934
+ d8_3=0.0100979
+ r8_4=14.5284
+ x8_4=-9.87007
+ d8_4=0.00321986
+ r8_5=9.77438
+ x8_5=-14.9833
+ d8_5=-0.00247237
+ r8_6=5.83281
+ x8_6=-19.7456
+ d8_6=-0.00110209
+ r7_1=89.9332
+ x7_1=-10.214
+ d7_1=-0.0260026
+ r7_2=51.2944
+ x7_2=5.46566
+ d7_2=-0.00520615
+ r7_3=20.1937
+ x7_3=-3.93043
+ d7_3=0.00105399
+ r7_4=12.0916
+ x7_4=-11.9992
+ d7_4=-0.00428314
+ r7_5=8.17666
+ x7_5=-16.678
+ d7_5=-0.00783663
+ r7_6=4.86307
+ x7_6=-21.0009
+ d7_6=-0.00225928
