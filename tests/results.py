# Test result counts

passed = 0
failed = 0


def record(name, ok, detail):
    """Print one case and count it."""
    global passed, failed
    if ok:
        passed += 1
        print(f"pass {name}: {detail}", flush=True)
    else:
        failed += 1
        print(f"FAIL {name}: {detail}", flush=True)


def summary():
    """Print the closing count line and return the exit code."""
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0
