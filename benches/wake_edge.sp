MEGAF wake edge under the name of the wake rows, run by benches/slave_copy.py after copy_window.sp

.control
echo "wake_edge_mhz = $&window_edge_mhz"
.endc

.end
