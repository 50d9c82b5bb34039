# Measurement script tests

# Bytecode and the pytest cache stay out of the work tree
.PHONY: test-scripts
test-scripts:
	PYTHONDONTWRITEBYTECODE=1 python3 -m pytest -q -o cache_dir=build/pytest_cache tests/scripts
