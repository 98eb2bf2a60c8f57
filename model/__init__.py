"""locus-peak channel model"""
