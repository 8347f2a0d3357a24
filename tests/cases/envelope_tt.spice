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
+ r8_1=115.946
+ x8_1=-51.6187
+ d8_1=-0.0332378
+ r8_2=85.4783
+ x8_2=1.28033
+ d8_2=0.00758934
+ r8_3=33.7021
+ x8_3=2.25093
+ d8_3=0.0218719
+ r8_4=19.2467
+ x8_4=-6.45299
+ d8_4=0.0156943
+ r8_5=12.7851
+ x8_5=-11.9978
+ d8_5=0.00622393
+ r8_6=7.58599
+ x8_6=-17.4131
+ d8_6=-0.00110219
+ r7_1=107.786
+ x7_1=-23.7441
+ d7_1=-0.0333873
+ r7_2=68.5956
+ x7_2=7.10215
+ d7_2=-0.00298736
+ r7_3=27.6182
+ x7_3=-0.152577
+ d7_3=0.00932117
+ r7_4=16.0485
+ x7_4=-8.68139
+ d7_4=0.00444033
+ r7_5=10.7233
+ x7_5=-13.8661
+ d7_5=-0.00312506
+ r7_6=6.34813
+ x7_6=-18.8586
+ d7_6=-0.00628911
