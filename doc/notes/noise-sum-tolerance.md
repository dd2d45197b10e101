# A test passed on a wrong noise sum

The noise post's test compared the sum of the device contributions with numpy's `allclose`, whose default absolute tolerance of 1e-8 is far above noise densities near 1e-12 V^2/Hz, so a wrong sum passed.

Fix: the test sets the absolute tolerance to 0, and it then caught the error.
