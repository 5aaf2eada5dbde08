import os

# benches started by a test run one ngspice process at a time, so make test's JOBS workers are the
# whole count
os.environ["IWADCC_JOBS"] = "1"


# The counter's three ratios are the longest tests. Each is placed at the head of its own pair, so that
# make test's two-test starting chunks (--maxschedchunk 1) hand them to different workers, and the
# other transistor benches follow ahead of the short tests.
def pytest_collection_modifyitems(items):
    counters = [item for item in items if item.originalname == "test_counter_counts_and_every_state_arrives"]
    others = [item for item in items if item not in counters]
    others.sort(key=lambda item: 0 if item.module.__name__.startswith("test_cells_") else 1)
    ordered = []
    for counter in counters:
        ordered += [counter, *others[:1]]
        others = others[1:]
    items[:] = ordered + others
