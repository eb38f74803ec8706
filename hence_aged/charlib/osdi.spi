* -----------------------------------------------------------------------------
* osdi.spi
* Kit OSDI models and one thread for CharLib's ngspice
* -----------------------------------------------------------------------------
* CharLib hands each deck to the ngspice shared library, which reads no kit
* .spiceinit, so the PSP devices of the cell netlists would be unknown. The
* runner sources this file once, before CharLib's first deck, so the models
* load once a process.
.control
osdi {psp103}
osdi {psp103_nqs}
set num_threads=1
.endc
