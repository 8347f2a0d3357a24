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
+ r8_1=112.078
+ x8_1=-60.8333
+ d8_1=-0.0332456
+ r8_2=92.075
+ x8_2=-7.21628
+ d8_2=0.01148
+ r8_3=37.4929
+ x8_3=1.57845
+ d8_3=0.0281316
+ r8_4=21.5692
+ x8_4=-6.37579
+ d8_4=0.0222677
+ r8_5=14.4049
+ x8_5=-11.7758
+ d8_5=0.0125812
+ r8_6=8.64577
+ x8_6=-17.1582
+ d8_6=0.00434705
+ r7_1=108.518
+ x7_1=-33.4249
+ d7_1=-0.0333673
+ r7_2=75.0599
+ x7_2=2.35086
+ d7_2=0.00030852
+ r7_3=30.7964
+ x7_3=-0.343694
+ d7_3=0.0144271
+ r7_4=18.01
+ x7_4=-8.45379
+ d7_4=0.00981981
+ r7_5=12.1061
+ x7_5=-13.586
+ d7_5=0.00197793
+ r7_6=7.26369
+ x7_6=-18.5896
+ d7_6=-0.00214956
