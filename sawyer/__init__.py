"""sawyer-clock measurements"""
