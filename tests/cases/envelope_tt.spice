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
+ r8_1=112.639
+ x8_1=-59.7263
+ d8_1=-0.0332441
+ r8_2=91.2679
+ x8_2=-5.9919
+ d8_2=0.0109753
+ r8_3=36.9891
+ x8_3=1.69253
+ d8_3=0.0273045
+ r8_4=21.2547
+ x8_4=-6.37084
+ d8_4=0.0213903
+ r8_5=14.1883
+ x8_5=-11.7944
+ d8_5=0.0117192
+ r8_6=8.49922
+ x8_6=-17.1867
+ d8_6=0.00357854
+ r7_1=108.519
+ x7_1=-32.1966
+ d7_1=-0.0333693
+ r7_2=74.2397
+ x7_2=3.04025
+ d7_2=-0.000129337
+ r7_3=30.3692
+ x7_3=-0.305373
+ d7_3=0.0137484
+ r7_4=17.7432
+ x7_4=-8.47496
+ d7_4=0.00907602
+ r7_5=11.9248
+ x7_5=-13.6142
+ d7_5=0.00127613
+ r7_6=7.15037
+ x7_6=-18.6159
+ d7_6=-0.00269544
