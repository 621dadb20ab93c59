nevctia capacitor array at 100 kHz, for the model's Cint and Ctest

* sum is held at AC ground through a zero-volt source that senses its current
vsum sum 0 0.4
vout out 0 0.8 ac 1
vtbot tbot 0 0 ac 0
xarray sum out tbot cap_array

.control
set num_threads=1
ac lin 1 100k 100k
let cint = mag(i(vsum))/(2*pi*100e3)
echo "cint_f = $&cint"
destroy
alter vout ac = 0
alter vtbot ac = 1
ac lin 1 100k 100k
let ctest = mag(i(vsum))/(2*pi*100e3)
echo "ctest_f = $&ctest"
.endc
.end
