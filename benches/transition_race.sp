* One race of the chain run's circuit at new source delays, read at one stage
delete all
save v(fin) v(sin) v(@FAST_NODE@) v(@SLOW_NODE@) v(@Q_NODE@)
alter @vfast[pulse] = [ @FAST_PULSE@ ]
alter @vslow[pulse] = [ @SLOW_PULSE@ ]
echo state @NAME@
tran @PRINT_STEP@ @STOP@ 0 @LARGEST_STEP@
meas tran fin when v(fin)=@HALF@ rise=1
meas tran sin when v(sin)=@HALF@ rise=1
meas tran fast when v(@FAST_NODE@)=@HALF@ rise=1
meas tran slow when v(@SLOW_NODE@)=@HALF@ rise=1
meas tran q find v(@Q_NODE@) at=@CAPTURE@
echo state end
destroy all
