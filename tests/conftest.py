def pytest_configure(config):
    config.addinivalue_line("markers", "magic: runs the kit's Magic device generators")
