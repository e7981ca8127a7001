# ----------------------------------------------------------------------
# runner.py  runs a list of test functions with listed misses
# ----------------------------------------------------------------------


# Each test passes, fails, or fails as a listed miss, which is printed but
# does not fail the run. A listed miss that passes is named as such.
def run(tests, misses):
    failures = missed = 0
    for test in tests:
        name = test.__name__
        try:
            test()
        except Exception as error:
            problem = f"{type(error).__name__}: {error}".splitlines()[0]
            if name in misses:
                missed += 1
                print(f"MISS {name}: {misses[name]} ({problem})")
            else:
                failures += 1
                print(f"FAIL {name}: {problem}")
            continue
        if name in misses:
            print(f"PASS {name} (listed as a miss, and passes now)")
        else:
            print(f"PASS {name}")
    return len(tests) - failures - missed, missed, failures
