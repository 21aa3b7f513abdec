"""the study report"""
