* A made-up model section for tests/test_models.py: options, parameters, an included file and two devices
.option scale=1.0u
.param used_a = 1.5 unused_b = 2
.param chained = {used_a * 2}
.param twice = 1
.include "devices.spice"
.param twice = 2
.param lonely = 7
