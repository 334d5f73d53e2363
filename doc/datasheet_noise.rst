.. Generated file, do not edit.
.. Made by: python3 -m sampling_clock.noise_table /work/ci/main/build/signoff/sampling_clock/spec/model/tt --label 'the model bench'"'"'s run folder at tt of the clean-clone sign-off of eabfa78' --out build/noise_table/tt --table doc/datasheet_noise.rst
.. From the model bench's run folder at tt of the clean-clone sign-off of eabfa78.

.. list-table::
   :header-rows: 1

   * - source
     - at 10 kHz, dBc/Hz
     - at 100 kHz, dBc/Hz
     - at 1 MHz, dBc/Hz
     - at 10 MHz, dBc/Hz
     - jitter, ps rms
   * - VCO
     - -126.8
     - -117.6
     - -121.3
     - -150.5
     - 0.428
   * - pump
     - -116.7
     - -117.5
     - -116.3
     - -139.6
     - 0.743
   * - filter resistor
     - -164.5
     - -144.7
     - -132.7
     - -155.4
     - 0.109
   * - reference (assumed)
     - -125.5
     - -135.3
     - -134.4
     - -157.7
     - 0.094
   * - ILFD, taps and buffers through ``vddc``
     - -158.0
     - -158.9
     - -170.6
     - -180.7
     - 0.003
   * - total
     - -115.8
     - -114.5
     - -115.0
     - -139.1
     - 0.869
